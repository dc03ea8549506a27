Design review
=============

The plan was reviewed before design by reviewers who saw only the specification
and the plan, and again later by reading the plan and the specification alone.
This table keeps every fault that held, what we changed, and the bench that now
covers it. Where the covering run needs a drawn layout that does not exist yet,
the row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - An npn tail under the switching pair at T = 0.40 V has only 0.3 V of
       Vce, saturates at 22 mA and passes about 14 mA, so the swing falls to
       about 1.1 Vppd.
     - high
     - The tail is an rsil resistor, and the level servo holds T at 0.7 vref,
       so the tail current is still a reference voltage over rsil.
     - ``ac`` prints ``tail_v``, ``tail_ma`` and ``tail_target_ma`` (0.7 vref
       over the tail's own rsil) at every corner; ``eye25.swing_vppd`` at every
       corner.
   * - R2
     - With the data held, the off cascode carries only leakage and the off
       switch reaches 1.6 to 1.8 V at a 3.1 to 3.2 V rail. PRBS runs hide it.
     - high
     - Equal 0.4 mA keep-alive sinks on both cascode emitters, always on.
     - ``eye25`` holds the input high and then low for 3 ns each before the
       pattern, and ``bench/stress.py`` takes the Vce maxima of every npn13G2
       over the whole run, both polarities.
   * - R3
     - Each rsil load puts about 60 fF on the output, so the output node is
       about 230 fF and shunt peaking alone cannot reach 18 GHz at slow.
     - high
     - Loads sized for their mean current, a capacitance budget at slow and
       shunt-series peaking. RL is 33 ohm.
     - ``ac.bw_ghz`` at slow on the schematic now. The run on the extracted
       output stage comes with its layout, which is not drawn yet.
   * - R4
     - The return-loss row is judged on the extracted layout, but the input
       buffer was not to be drawn.
     - high
     - The input buffer is drawn too, and ``s11`` runs on its extraction.
     - ``s11.return_loss_db`` at every corner on the schematic now. The
       extracted run comes with the ``inbuf`` layout, which is not drawn yet.
   * - R5
     - At slow, I x RL = 0.9 V less the photocurrent and ISI left 1.55 Vppd,
       3% over the limit.
     - medium
     - I x RL = 0.95 V, T at 0.35 V, cascode bases at rail - 0.75 V.
     - ``eye25.swing_vppd`` and ``photo.swing_loss_pct`` at slow and cold.
   * - R6
     - Steering against vcc/2 leaves the DAC node too low at cold, which
       starves the sinks.
     - medium
     - A steering reference near 0.6 vcc, now made by a replica of the pair so
       that the DAC node holds over the corners.
     - ``bias.error_mv`` at every corner, both polarities, four mismatch
       samples; the bench prints ``dac_node_v``.
   * - R7
     - If the level-shift current is also the followers' bias, the servo can
       drive it to zero and starve the switch-base pull-down.
     - medium
     - Each follower has its own fixed sink; the servo sets only the
       level-shift current.
     - ``eye25`` at cold. The vcc sweep through the model waits for the model.
   * - R8
     - A 0.7 V ``casbias`` drop at 2.5 mA is 377 ohm at slow.
     - medium
     - About 220 ohm of rsil with a 3.4 mA sink.
     - ``ac`` prints ``casbias_p_ohm`` and ``casbias_n_ohm`` at every corner.
   * - R9
     - A bias bench that reads the eye, or a start-up deck with data, would run
       for hours.
     - medium
     - Static levels from short transients, the code from two codes, start-up
       with the input held.
     - ``make times`` prints each bench's analysis time after the sign-off run.
   * - R10
     - With a load rail up and vcc or vref still at 0, the ``casbias`` sink is
       off, the cascode base sits at the rail, and the switch under it sees
       about 2.7 V.
     - high
     - A clamp in ``casbias``, powered from its own rail, pulls the cascode base
       down while nbias is absent and lets go slowly once it is up; a 10 kohm
       bleed on each cascode emitter keeps that node from floating. The margins
       are thin: 1.97 V on a cascode (fast) and 1.55 V on a switch (slow).
     - ``startup`` runs three supply orders and prints the Vce maxima, judged
       by the project's rows ``startup_vce_cascode`` and ``startup_vce_other``.
   * - R11
     - With pol = vcc the selected steering device sits in triode and loads its
       cascode emitter with its channel and the DAC drains, and no eye or swing
       run used that state.
     - medium
     - ``eye25`` and ``ac`` run at both pol levels and print both figures; the
       pol pin is divided down against a replica reference. With the cascode
       emitter at its lowest (0.88 V, slow and cold) the selected device still
       leaves saturation and adds about 1.1 pF, and both polarities still meet
       every row.
     - ``eye25`` and ``ac``, both polarities, every corner.
   * - R12
     - The output pads were left out of the output node budget and the benches.
     - high
     - Every bench with the modulator puts a pad model (50 fF and the kit's 2 kV
       ESD diodes, clamped to its own load rail) on each modulator pin, and the
       coils are tuned with them.
     - ``ac``, ``eye25``, ``eye32``, ``photo``, ``power``, ``s11`` and
       ``startup``.
