Benches
=======

Every bench is a plain ngspice deck in ``bench/`` that ``signoff`` runs at the
four corners of ``signoff/rouvane.limits.toml``. The decks instantiate the top
level ``rouvane`` as ``xdut`` and share one fixture, ``bench/fixture.inc``: the
supplies, the static pins, a pad model on each input and on each modulator pin,
and the modulator model. The anode-side rail is ``vload`` and the cathode-side
rail sits the rail difference above it, 0.5 V unless a bench sets another.

Fixtures
--------

.. list-table::
   :header-rows: 1

   * - Model
     - Definition
   * - modulator (``modulator.sp``)
     - 60 fF between its pins and a photocurrent from cathode to anode of
       2 mA + 1.333 mS x (V - 0.4 V), limited smoothly to 1 and 3 mA by a tanh,
       where V is the reverse voltage. ``photo = 0`` removes the photocurrent.
   * - pad (``pad.sp``)
     - 50 fF to ground for an 80 um TopMetal2 pad, with the kit's
       ``diodevdd_2kv`` and ``diodevss_2kv``. An input pad clamps to vcc, a
       modulator pad to its own load rail.
   * - source
     - 50 ohm a side, PRBS7 from ``prbs25.inc`` or ``prbs32.inc`` (made by
       ``prbs.py`` from a fixed seed) with 12 ps 20 to 80% edges, 200 mVppd into
       the matched input, common mode vcc - 0.4 V.

Benches and figures
-------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - ``eye25``
     - Input held high and then low for 3 ns each, then two PRBS7 periods at
       25 Gb/s, trim code 40, once with pol = 0 and once with pol = vcc.
     - ``bit_errors``, ``swing_vppd``, ``eye_ratio``, ``vce_cascode_max``,
       ``vce_other_max``, each printed for both polarities
   * - ``eye32``
     - The same at 32 Gb/s, pol = 0.
     - ``eye_ratio``
   * - ``ac``
     - Balanced operating point, 0.1 to 60 GHz, both polarities; a 1 kHz test
       current into each cascode base.
     - ``bw_ghz``, ``tail_v``, ``tail_ma``, ``tail_target_ma``,
       ``casbias_p_ohm``, ``casbias_n_ohm``
   * - ``s11``
     - Pads, termination and the biased driver, 50 MHz to 12.5 GHz.
     - ``return_loss_db``
   * - ``bias``
     - ``bias.py``: the trim search at typical and the levels at the row's
       corner, for +-0.3, +-0.4 and +-0.5 V.
     - ``error_mv``, ``trim_code``, ``dac_node_v``
   * - ``photo``
     - 25 Gb/s PRBS7 with pol = vcc, with and without the photocurrent.
     - ``swing_loss_pct``
   * - ``power``
     - 25 Gb/s PRBS7, power of every source over one whole pattern period.
     - ``power_mw``, ``energy_pj_bit``
   * - ``stb``
     - Loop gain of the three bias loops, each broken at its amplifier's
       feedback input with a 1 GH coil and a 1 F injection cap.
     - ``phase_margin_deg``, one a loop
   * - ``startup``
     - All supplies ramped in 1 us with the input held, then the load rails
       5 us ahead of vcc and vref, then the reverse.
     - ``settle_us`` (first order), ``vce_cascode_max`` and
       ``vce_other_max`` (every order)

Definitions
-----------

The eye figures come from ``eye.py``. It aligns the known pattern with the
record by the delay of greatest correlation, then looks within half a bit of
that delay for the phase with the largest inner eye height, which is the eye
centre. The swing is the mean one level less the mean zero level there, the eye
ratio is the inner height over the swing, and a bit is in error when it lies on
the wrong side of the threshold halfway between the two mean levels. Every bit of
both pattern periods counts.

``stress.py`` walks the netlist from ``rouvane`` down to every npn13G2 and reads
the collector-emitter voltage that ``vce.inc`` records for each over the whole
run. The two output cascodes form one group and every other npn13G2 the other.
A device without a record fails the bench. ``vce.inc`` and the PRBS files are
generated (``make stimulus``) and a test checks that they match their
generators.

The bandwidth is the first frequency at which the gain from the source to the
modulator pins falls 3 dB under its 100 MHz value. The return loss is the least
value of -20 log10 abs(Sdd11) from 50 MHz to 12.5 GHz, with Sdd11 taken from the
differential voltage at the pins behind the 100 ohm source.

The bias is V(cathode) - V(anode) averaged over the one and zero levels. Each
level comes from its own operating point with the input held, read over a short
transient. A level read right after a handover carries the other switch's
self-heating, because the level servo is far slower than the thermal time
constant. ``bias.py`` runs the typical corner at codes 32 and 48, interpolates
the code that meets each target, checks it at typical and then runs it at the
row's corner with the same mismatch seed. The error is the worst
abs(bias - target) over the six targets.

The swing loss is 100 x (1 - swing with photocurrent / swing without). The start-up
time is the last moment at which any of the supply currents, the tail node, the
bias master's sense node or either cascode-bias drop is more than 2% from its
final value at 12 us (``settle.py``).
