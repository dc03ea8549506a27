Design review
=============

The plan was reviewed before design by reviewers who saw only the specification
and the plan, and again later by reading the plan and the specification alone.
This table keeps every fault that held, what we changed, and the bench that now
covers it. The figures in rows R1 to R21 come from the sign-off run in which
each was closed, with the input buffer, predriver and output stage extracted
and the rest schematic, and the rows still run in every sign-off. The rows B1
to B7 further down give the figures of the sign-off run of the README.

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
     - ``eye25`` holds the input high for 0.5 ns and low for 3 ns before the
       pattern, and ``bench/stress.py`` takes the Vce maxima of every npn13G2
       over the whole run, both polarities. ``ends`` holds each level from its
       own operating point at the 3.2 V rail.
   * - R3
     - Each rsil load puts about 60 fF on the output, so the output node is
       about 230 fF and shunt peaking alone cannot reach 18 GHz at slow.
     - high
     - Loads sized for their mean current, a capacitance budget at slow and
       shunt-series peaking. RL is 33 ohm.
     - ``ac.bw_ghz`` at slow with the output stage, predriver and input
       buffer extracted; the output stage's own row in
       ``signoff/outstage.toml``.
   * - R4
     - The return-loss row is judged on the extracted layout, but the input
       buffer was not to be drawn.
     - high
     - The input buffer is drawn too, and ``s11`` runs on its extraction.
     - ``s11.return_loss_db`` at every corner with the input buffer
       extracted; the buffer's own row in ``signoff/inbuf.toml``.
   * - R5
     - At slow, I x RL = 0.9 V less the photocurrent and ISI left 1.55 Vppd,
       3% over the limit.
     - medium
     - I x RL = 0.95 V, T at 0.35 V, cascode bases at rail - 0.75 V. Behind
       the package the shorter series coil of B3 cost slow swing again, and
       I x RL is now 1.0 V (``doc/failures.rst``).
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
     - ``eye25`` at cold, and ``make -j8 model``, which runs the ``model``
       bench at vcc of 2.30 to 2.45 V at 0 C. Down to 2.35 V the transistor
       swing holds at 1.87 Vppd. At 2.30 V, 3% under the lowest vcc of the
       specification, it falls to 1.79 Vppd and the model's bias error rises
       from 15.5 to 31.9 mV, so the servo's room ends a little under the
       specified range.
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
       bleed on each cascode emitter keeps that node from floating. The first
       margins were thin (1.97 V on a cascode, 1.55 V on a switch); R16 widens
       them.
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
   * - R13
     - The planned fault "a load resistor at half its width" doubles RL and
       raises the swing, so it can fail no minimum row; and once the output
       stage is drawn, a patch to its schematic changes only LVS.
     - medium
     - The fault draws the output loads at twice their width in a copy of
       ``layout/outstage.py``, so RL and the swing halve. In a trial, the LVS of
       ``signoff/outstage.toml`` refused it (signoff compares resistor widths),
       but ``signoff/rouvane.toml`` runs no LVS, so there only the simulations
       of the extracted netlist can catch it.
     - ``[[fault]]`` entries ``load_double_width_swing`` on ``swing`` and
       ``load_double_width_model`` on the project row ``model_swing`` (the
       model's own swing, at least 1.5 Vppd).
   * - R14
     - At fast, lone bits overshot by a quarter of the swing and rang back into
       the eye (0.756), while slow showed none and had only 5% over the 18 GHz
       bandwidth limit. The coils were tuned at slow.
     - high
     - Series coils of 350 pH (from 450 pH) and a 250 pH coil at each input.
       The fast eye is now 0.828 and the slow bandwidth 19.8 to 20.0 GHz, with
       the three drawn blocks extracted. We did not reach 20 GHz in both
       polarities; the predriver and input buffer set the slow corner, and
       speeding them up loaded the buffer more than it gained. Since B3 the
       series coils are 225 pH.
     - ``eye25.eye_ratio`` at every corner, ``ac.bw_ghz`` at slow, and the
       project row ``peaking`` on ``ac.peaking_db`` (at most 3.5 dB; 3.15 dB
       at fast).
   * - R15
     - Return loss had 0.98 dB over its limit at slow on the schematic, and
       the drawn buffer's pad route moved to the top level.
     - medium
     - A 250 pH coil (Q = 10 at 20 GHz) between each pad and the buffer, in
       ``ip/rouvane.sp``, outside the drawn core.
     - ``s11.return_loss_db``, 18.7 dB at worst (cold), and
       ``inbuf_s11.return_loss_db`` on the buffer alone.
   * - R16
     - Start-up stress margins were 28 mV on a cascode (1.972 V at fast) and
       53 mV on a switch (1.547 V at slow), with the load rails first.
     - medium
     - A speed-up MIM in ``casbias`` so that the clamp level follows the rail
       ramp, and the level at 0.61 of the rail (from 0.65). The worst are now
       1.858 V on a cascode (fast) and 1.419 V on a switch (slow).
     - ``startup_vce_cascode`` and ``startup_vce_other``, three supply orders.
   * - R17
     - No run held trim codes 0 and 63 in both polarities at the 3.2 V rail.
     - medium
     - The ``ends`` bench: both load rails at 3.2 V, codes 0 and 63, both
       polarities, input held high and low. Worst 1.576 V on a cascode (cold)
       and 1.385 V on a switch (slow).
     - Project rows ``ends_vce_cascode`` and ``ends_vce_other``.
   * - R18
     - Nothing showed that the trim code is monotonic under mismatch, which the
       one-trim search relies on.
     - medium
     - The ``trim`` bench sweeps all 64 codes, loaded by the real cascode
       emitters, with four fixed-seed samples at typical. The steps lie between
       0.938 and 1.053 of the mean step.
     - Project rows ``trim_step_min`` (at least 0.5) and ``trim_step_max``
       (at most 1.5).
   * - R19
     - The ``bias`` row reads static levels, but the modulator's bias is the
       mean under data, which the eye records put up to 12 mV away.
     - medium
     - ``eye25`` prints the held midpoint, each level from its own operating
       point, and the midpoint under data. The difference is at most 16.2 mV
       (fast, pol = vcc). With the worst static error of 21.9 mV the bias stays
       inside 50 mV under data.
     - Project row ``bias_under_data`` (at most 20 mV).
   * - R20
     - The model took its output levels from the held operating points, which
       put its PRBS7 eye 8.3% over the transistors' at tt. Under data the low
       level sits about 0.09 V higher, because the newly switched transistor is
       still cool and the level servo is slow.
     - medium
     - The model keeps the DC sweep's limiter shape but stretches it onto the
       levels read 0.1 to 0.3 ns after a step in its blocks deck. The held
       levels stay in the bias equation.
     - Row ``model_agreement`` at every corner, worst 3.6% (fast).
   * - R21
     - With the ``pol`` steering swapped, the trim lowers the bias, and the
       ``bias`` bench stopped with an error instead of failing its row, so the
       planted fault could not be caught.
     - medium
     - The trim search takes the code nearest the target on the line through
       its two codes, whichever way the line runs, and the row shows the
       error.
     - ``[[fault]]`` entry ``pol_swapped`` on ``bias``.

Hard block behind a package
---------------------------

The signed-off driver was measured again before the hard block was planned, and
the plan was then read by a reviewer who had no part in it. These are the
faults that held, B1 to B6, and one that the drawing of the decoupling cell
found, B7. Figures come from the sign-off run in which they were closed, with
every row behind the package and before the lane's MIM budget moved the
decoupling to gate oxide (rows L1 and C2 below).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - B1
     - Each load rail carries its own side's current, a 29 mA square wave at
       the bit rate, and every bench fed the rails from ideal sources. With
       100 pH and 50 mohm on each rail and no decoupling, ``eye25`` at fast
       gave an eye ratio of 0.68 and the rails rang by 0.5 V.
     - high
     - ``bench/package.inc`` feeds ``vcc``, ``vlp`` and ``vln`` through 0.5 nH
       and 0.1 ohm in every bench with the modulator and in ``startup``. The
       drawn ``decoupling`` cell holds 152 pF across the rails, 98 pF of it
       behind 3 ohm of rppd, and 8 pF from each rail and from vcc to ground.
     - Every row of ``signoff/rouvane.toml`` behind the package. Project row
       ``rail_ripple`` (at most 50 mV) is missed, 96.9 mV at worst
       (fast), and stands in ``signoff/pending`` (see B7). The rails
       reach 3.263 V at most, and the Vce rows hold (1.541 V on a
       cascode, 1.447 V on any other npn13G2).
   * - B2
     - With 300 pH between each output pad and the modulator the fast eye was
       0.69, and the datasheet stated no interconnect.
     - medium
     - Benches measure at the modulator behind an ``interconnect`` inductor,
       zero in the sign-off. ``make -j8 interconnect`` sweeps it from 0 to
       300 pH at slow and fast, with the series coil kept or retuned.
     - The sweep's table in ``doc/benches.rst`` and the range in the
       datasheet.
   * - B3
     - A four-level eye over its spacing is about 1 - 3 (1 - r), and the fast
       eye ratio r was 0.83, set by lone-bit overshoot from the series coil
       with the low loads of the fast corner.
     - high
     - The series coil is 225 pH (from 350), and the input buffer's
       degeneration MIM 860 fF (from 600), which buys back at slow, in the small
       signal, what the shorter coil gives up. ``doc/failures.rst`` lists what
       else was tried.
     - Project row ``eye_margin`` (at least 0.85), 0.870 at worst
       (fast); ``bandwidth`` 18.88 GHz at slow; ``peaking`` 2.84 dB.
   * - B4
     - The level mismatch of a two-lane stage falls to about 0.94 at slow and
       cold with a 0.5 V or 0.3 V bias.
     - medium
     - Belongs to the four-level variant, which is not built yet.
     - None yet.
   * - B5
     - ``casbias`` at a fifth of its current cannot meet its 300 ohm row.
     - medium
     - The 3.4 mA sink stays.
     - ``casbias_resistance`` and ``casbias_resistance_n``, 291.0 ohm at
       worst.
   * - B6
     - CI took 25 of its 30 minutes, and ``bias`` alone 43 CPU minutes.
     - medium
     - ``bias`` starts every operating point but the first of each held level
       from the nodesets of that level, so each takes about 20 Newton
       iterations instead of about 530, with the same codes and figures to a
       few microvolts. The new block configuration stays under 2 CPU minutes.
     - ``make times`` after the sign-off run: ``bias`` 5.6 CPU minutes
       over its 16 runs, ``decoupling`` about 25 s, CI 14 minutes.
   * - B7
     - The kit recommends at most 174,800 um2 of MIM on a whole chip, and the
       other leaf blocks hold about 40,000 um2. A MIM bank that holds the
       ripple under 50 mV (590 pF, 438,080 um2) fails DRC on MIM.gR, and hv
       NMOS gate capacitors, each with about 35 ohm of gate resistance in the
       kit's model, need about 120 devices, which cost 59% more CPU in every
       transient.
     - medium
     - The decoupling cell keeps 21 MIMs (115,000 um2), and the ripple row is
       printed as missed with its three attempts. A transmitter chip that
       needs less ripple must add decoupling across the rails in its package.
     - ``rail_ripple``, ``signoff/pending``; DRC of
       ``signoff/decoupling.toml``.

Lane budget and every leaf drawn
--------------------------------

The driver behind the package was measured again (a clean-clone CI run, the
eye records re-measured apart from the project's code, and runs on the
extracted core that stay out of the project), and the plan for a lane within a
fifth of the chip's MIM was reviewed. These are the faults that held. L1 to L5
come from the measurement and C1, C2 and C4 from the plan's review. Figures
come from the sign-off run of the README, in which every leaf block is
extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - One lane held 155,552 um2 of MIM, 89% of the 174,800 um2 that the
       kit recommends for a whole chip (MIM.gR), so a four-lane transmitter
       could not place it.
     - high
     - The supply decoupling, the cascode bases and nbias decouple through hv
       NMOS gate oxide to gnd. MIM stays only where a linear capacitor is
       needed: the Miller capacitors, the predriver bypass, the input buffer's
       degeneration and ``vtt``, the casbias start-up capacitors, the low-voltage
       references and one MIM across the rails.
     - ``tests/test_lane.py`` reads every leaf's GDS and the top level's
       instance counts: 27,840 um2 a lane, 6.3 lanes in MIM.gR's total.
   * - L2
     - The rail ripple was 96.9 mV at fast against the 50 mV of
       ``rail_ripple``, more with longer runs than PRBS7 or a larger package
       inductance.
     - medium
     - None within the lane's limits; see C2. The row stays open with three
       attempts, and the datasheet states the package capacitance that holds
       50 mV.
     - ``rail_ripple``, 93.7 mV at worst (fast);
       ``make -j4 package``.
   * - L3
     - In a 44 ns record at fast the swing still rose 2 to 3% after the 14.7 ns
       of ``eye25``, so the datasheet's swing was not the settled one.
     - low
     - ``make -j2 settled`` runs eight PRBS7 periods at tt and fast, and the
       datasheet gives the swing and eye ratio of the last period beside the
       sign-off figures.
     - ``doc/settled.rst``, the settled record run.
   * - L4
     - Two crossings outside the project's set (ff, bcs, 85 C and ss, wcs,
       0 C, both at vcc 2.625 V) met every ``eye25`` row but the ripple, and
       ``vce_other`` reached 1.5005 V at the hot one. The crossings had not
       been run behind the package.
     - low
     - Both are now corners of ``signoff/crossings/rouvane.toml``
       (``fast_hot_high`` and ``slow_cold_high``), and the set runs the new
       blocks' own benches too.
     - ``make -j8 crossings`` on the present core behind the package
       (``doc/benches.rst``, "Crossed corners"): every row but the ripple
       holds at every crossing, ``vce_other`` reaches 1.480 V at
       ``fast_hot_high``, and the trim DAC's full scale is 0.873 at
       ``slow_devices_fast_passives``, under its own block row's 0.90.
   * - L5
     - A switch exceeds 1.6 V with a load rail up and vcc below its range, and
       vref's load was unstated.
     - medium
     - The datasheet gives the supply order and a low-impedance vref.
     - No bench; the ratings list them as failing.
   * - C1
     - Gate oxide is Activ, and the kit's density rules allow at most 55%
       Activ over a chip (AFil.g1) and 65% in any 800 um window (AFil.g3).
       signoff judges density only on a finished tile, so a block that fills
       its area with gate oxide passes and the chip fails.
     - high
     - The decoupling cell holds at most 55% Activ over its own area, so four
       lanes side by side keep both rules. The layout script stops on more.
     - ``tests/test_lane.py``: 51.6% Activ in the decoupling cell.
   * - C2
     - At the size that fits, the ripple row stays missed. About 600 pF across
       the rails would hold 50 mV behind the package, which as gate oxide is
       about 1.2 nF a rail and breaks C1 and CI's time.
     - high
     - The bank is sized by C1 and by simulation time: 48 fingers a rail, with
       one MIM across the rails. The netlist that signoff simulates is the
       bank's own extraction.
     - ``eye25.rail_ripple_mv``; the package record run gives 134 pF
       across the rail pins for 50 mV at fast.
   * - C4
     - Moving only the decoupling cell left 40,500 um2 of MIM in the other
       leaves, over the lane's 35,000 um2, and casbias's MIM sat across 0.75 V,
       at the hv threshold, where gate oxide holds little charge.
     - medium
     - The cascode bases decouple to gnd (1.85 to 2.45 V on the gate), with
       eight fingers each, and nbias with four. The other leaves hold
       22,364 um2 of MIM.
     - ``tests/test_lane.py``; ``ac.casbias_p_ohm`` and ``casbias_n_ohm``;
       the ``gate_oxide`` rows, 3.233 V at worst under data and
       3.200 V at power-up.


Matching
--------

Mismatch bears on the bias row, through the trim units, the trim and
reference amplifiers' offsets, the steering pair and the two loads, and on the
trim steps. Those rows run with fixed-seed mismatch samples: ``bias`` with four
samples at every corner, and ``trim_step_min`` and ``trim_step_max`` with four
at typical, where the trim search runs. Every other row runs the nominal
devices. The drawn blocks keep matched devices as separate instances mirrored
about one centre line (switching pair, cascodes, loads, bleeds, the predriver's
pair, loads, followers and sinks, the buffer's termination legs, pair, loads
and sinks), so each draws its own mismatch in the schematic and sees the same
surroundings in the layout. The trim DAC's 63 units and master stand in one
common-centroid array with dummies at its ends and edges, each unit its own
instance, so the trim rows and the ``bias`` row run on the drawn array with
its own mismatch draws. The bias amplifier's input pair and mirror are each
drawn A B B A between dummies, and the bias cell's divider units are
interdigitated between two dummies.

