Benches
=======

Every bench is a plain ngspice deck in ``bench/`` that ``signoff`` runs at the
four corners of ``signoff/rouvane.limits.toml``. The decks instantiate the top
level ``rouvane`` as ``xdut`` and share one fixture, ``bench/fixture.inc``: the
supplies behind a package, the static pins, a pad model on each input and on
each modulator pin, and the modulator model. The anode-side rail is ``vload``
and the cathode-side rail sits the rail difference above it, 0.5 V unless a
bench sets another.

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
   * - package (``package.inc``)
     - 0.5 nH and 0.1 ohm from each source to the ``vcc``, ``vlp`` and ``vln``
       pins. Every bench with the modulator feeds the supplies through it, and
       so does ``startup``. Power is taken at the sources. A capacitor across
       the ``vlp`` and ``vln`` pins, ``package_cap``, is zero in the sign-off
       and set by the package record run.
   * - interconnect
     - An inductor from each modulator pad to the modulator, ``interconnect``,
       zero in the sign-off. ``eye25`` and ``ac`` measure at the modulator and
       pass ``series`` to the top level, so that the interconnect sweep can
       retune the series coil.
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
     - Input held high for 0.5 ns and low for 3 ns, then two PRBS7 periods at
       25 Gb/s, trim code 40, once with pol = 0 and once with pol = vcc. Before
       each pattern run, two short runs hold the input high and low from their
       own operating points.
     - ``bit_errors``, ``swing_vppd``, ``eye_ratio``, ``vce_cascode_max``,
       ``vce_other_max``, ``held_midpoint_v``, ``data_midpoint_v``,
       ``bias_shift_mv``, ``rail_ripple_mv`` (peak to peak of ``vlp - vln`` at
       the pins over the last pattern period), ``rail_max_v`` (the highest
       voltage on either rail pin over the run), ``gate_oxide_max_v`` (the
       highest voltage on any gate-oxide decoupling bank: the rails, ``vcc``,
       both cascode bases and nbias), each printed for both polarities
   * - ``eye32``
     - The same holds, then one PRBS7 period at 32 Gb/s (132 bits), pol = 0.
     - ``eye_ratio``
   * - ``ac``
     - Balanced operating point, 0.1 to 60 GHz, both polarities; a 1 kHz test
       current into each cascode base.
     - ``bw_ghz``, ``peaking_db``, ``tail_v``, ``tail_ma``, ``tail_ratio``,
       ``casbias_p_ohm``, ``casbias_n_ohm``
   * - ``s11``
     - Pads, termination and the biased driver, 50 MHz to 12.5 GHz.
     - ``return_loss_db``
   * - ``bias``
     - ``bias.py``: the trim search at typical and the levels at the row's
       corner, for +-0.3, +-0.4 and +-0.5 V.
     - ``error_mv``, ``trim_code``, ``dac_node_v``
   * - ``photo``
     - The same holds, then one PRBS7 period at 25 Gb/s (132 bits), pol =
       vcc, with and without the photocurrent.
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
     - ``settle_us`` (first order), ``vce_cascode_max``,
       ``vce_other_max`` and ``gate_oxide_max_v`` (every order)
   * - ``trim``
     - A DC sweep of the trim code from 0 to 63 with the input held so that
       the trimmed side conducts and the photocurrent off, both polarities,
       four mismatch samples at typical. Each step is read from the trimmed
       side's load drop, which survives the extraction where device currents
       do not. A known 100 uA drawn from the trimmed output at codes 0 and 63
       gives the load's resistance at both ends, since it moves by about 2%
       over the range.
     - ``trim_lsb_ua``, ``trim_step_min``, ``trim_step_max``
   * - ``ends``
     - Both load rails at 3.2 V, trim codes 0 and 63 in both polarities, each
       with the input held high and then low from its own operating point.
     - ``vce_cascode_max``, ``vce_other_max``
   * - ``model``
     - ``agreement.py``: the model's block runs at the row's corner and at
       typical, the model's eye, and a transistor eye of one PRBS7 period at
       25 Gb/s (pol = 0, 0.5 ns held high and low first) under the same
       stimulus.
     - ``swing_vppd``, ``bw_ghz``, ``peaking_db``, ``bias_error_mv``,
       ``noise_mv``, ``eye_height_v``, ``eye_height_ber_v``,
       ``transistor_swing_vppd``, ``transistor_eye_height_v``,
       ``eye_error_pct``

Model
-----

The model in ``model/`` follows the signal through four parts. The input
buffer and predriver are a linear response, from the source EMF to the switch
bases, followed by their own DC limiter. The output switch is a second limiter,
from the switch bases to the modulator, followed by the output network's linear
response with its coils, pads and the modulator's 60 fF. The photocurrent then
pulls the reverse voltage down through the loads' own impedance, and we solve
that loop by iteration, since its gain is under 0.1. The static part reads like
the bias equation: each held level is the rail difference, plus the trim
current across the anode-side load, plus or minus half the swing, less the
photocurrent across both loads and series coils.

Every parameter comes from one blocks deck (``model/blocks.py``) that the
``model`` bench runs through the corner's header and the extracted netlists, with
the photocurrent off.

.. list-table::
   :header-rows: 1

   * - Run
     - Parameter
   * - AC, 100 MHz to 200 GHz, balanced input
     - source to switch bases, and source to modulator; the output response is
       their ratio
   * - AC, a current from outp to outn
     - the photocurrent's load impedance, about 72 ohm at low frequency
   * - AC at 1 MHz, a current into the anode-side cascode emitter
     - the trim current's transimpedance, about 33 ohm
   * - DC sweep of the source, -0.4 to 0.4 V
     - the two limiters, and the held levels at 200 mVppd
   * - operating points at trim codes 40 and 56, input held
     - the trim current a code
   * - transient, held high, then a step down and a step up
     - the levels under data
   * - ``.noise`` at each held level
     - output noise, integrated from 100 MHz to 200 GHz

The levels under data differ from the held levels. When the pair hands over,
the newly switched transistor is still cool and the level servo is slow, so the
tail node falls by about 30 mV and the low level sits near -0.32 V where its own
operating point gives -0.41 V (tt, photocurrent on). The model therefore takes the limiter's shape
from the DC sweep and its two levels from the steps, read 0.1 to 0.3 ns after
each step, which is two to seven bits. The held levels, which the ``bias`` row
judges, stay in the bias equation.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every noise figure is an estimate from ``.noise`` at the held
levels, and the eye at a bit-error ratio of 1e-12 is the noise-free eye less
2 x 7.03 times that estimate.

``make -j8 model`` runs the ``model`` bench at the four corners and at vcc of
2.30, 2.35, 2.40 and 2.45 V at the cold corner, and then ``python3 -m
model.record``: PRBS15 and PRBS31 of a million bits at each corner, the
photocurrent, rail difference and trim code sweeps through the model, and block
runs at vref of 0.45, 0.50 and 0.55 V. It writes ``doc/model_record.rst``, which the
datasheet includes, and the model's curves in ``doc/``.

Drawn blocks
------------

Every leaf block is drawn by a script in ``layout/`` (``make layout`` writes
their GDS under ``build/gds``): the output stage, the predriver, the input
buffer, the supply decoupling, the cascode bias, the trim DAC, the bias and the
bias amplifier. Every bench of ``signoff/rouvane.toml`` simulates their
extracted netlists, with capacitance only, and only the coil models stay
schematic. The top level's wiring between the blocks is still the schematic's.
Each drawn block also has a configuration of its own, which runs the kit's DRC,
LVS and extraction and one bench on the block alone, loaded by its next stage.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Row
   * - ``signoff/outstage.toml``
     - ``outstage_ac``: switch bases driven through 50 ohm, a bench servo
       holding the tail node at 0.35 V, cascode bases 0.75 V under their
       rails, 0.4 mA keep-alive sinks, and the coils, pads and modulator of the
       top level.
     - ``bandwidth``, switch bases to the modulator, at least 21.8 GHz
   * - ``signoff/predriver.toml``
     - ``predriver_ac``: driven through the input buffer's rsil loads, loaded by
       the output stage with its cascodes on bench rails.
     - ``predriver_bandwidth``, at least 17.8 GHz
   * - ``signoff/inbuf.toml``
     - ``inbuf_s11``: 50 ohm a side, the pad models and 15 fF of pad route on
       each input, the predriver as its load, and no input coil.
     - ``inbuf_return_loss``, at least 10 dB
   * - ``signoff/decoupling.toml``
     - ``decoupling_ac``: the cell behind the package, the rails 0.5 V apart,
       1 V of AC across them at 10 MHz, and the capacitance from the current
       into its ``vlp`` port.
     - ``rail_capacitance``, at least 125 pF
   * - ``signoff/casbias.toml``
     - ``casbias_dc``: the rail at vload + 0.5 V, nbias from a copy of the bias
       master, and a cascode npn13G2 (Nx = 10) on ``casb`` carrying 15 mA into
       the output stage's load rsil; a 1 kHz test current into ``casb``.
     - ``casbias_resistance``, at most 300 ohm
   * - ``signoff/trimdac.toml``
     - ``trimdac_fullscale``: the DAC into the output stage's cascodes on
       bench rails, codes 0 and 63 in both polarities, and the master's current.
     - ``trim_fullscale``, full-scale current over 63 times the master's,
       0.90 to 1.10
   * - ``signoff/bias.toml``
     - ``bias_master``: the reference loop closed by a schematic ``biasamp``,
       with about 2.8 mm of sink gates on nbias, and a copy of the master's
       rsil for the resistance that vref sees.
     - ``master_current``, master current over vref across that rsil, 0.98 to
       1.02
   * - ``signoff/biasamp.toml``
     - ``biasamp_gain``: the amplifier driving the schematic ``bias`` cell (the
       master, its rsil and the nbias bank), the loop closed at DC by a 1 GH
       coil.
     - ``biasamp_gain``, open-loop gain at least 70 dB

The matching that each new block needs is drawn in. The trim DAC's 63 units
and its master stand in one array of two rows of 32 with a dummy at each row's
end and rows of dummy resistor poly along both edges (the rppd's poly, implant
and salicide block without its resistor marker, so they are not devices), each
bit on pairs of places
that are point-symmetric about the array's centre, so a linear gradient
cancels for every bit. Each unit keeps its own rppd under it and stays its own
instance, so every unit draws its own mismatch. The steering pair is mirrored
about the replica's centre line. The bias amplifier's input pair and its mirror
are each a row of A B B A with a dummy gate stripe at each end, drawn without
Activ so that it is not a device, and the top level places the one cell three
times. The bias cell's ten divider units stand in one row
between two dummies, the three units above the tap at places 2, 6 and 9 of ten,
so a linear gradient moves the tap by 0.07 of its change over one place. The
master sits beside the top end of its rsil. The cascode bias is one cell placed
once for each rail.

Static devices (sinks, trim units, switches) are drawn with few, wide
fingers, because the extraction makes every finger its own device and every
device costs about 10 to 14 us of every Newton iteration of the driver. The
predriver's follower sinks keep 30 um fingers, since the kit's model adds gate
resistance with finger width and a sink gate behind a few hundred ohm costs the
predriver bandwidth (``doc/failures.rst``). The extracted core holds 324 hv MOS
devices: 100 in the decoupling bank, 92 in the trim DAC, 44 in the predriver,
36 in the two cascode bias cells, 36 in the three bias amplifiers, 8 in the
bias cell and 8 in the input buffer. The decoupling banks are
the exception: their series resistance is the kit's 35 ohm a device over the
device count, so each of their 100 fingers must stay a device of its own, and
the extracted ``decoupling`` netlist holds exactly 100 hv NMOS devices
(``signoff extract signoff/decoupling.toml``).

``signoff/outstage.toml`` also plants a fault from ``tests/faults/``: a copy of
the output stage's layout script without one via stack between a switch
collector and its cascode emitter, which LVS must reject.

The output stage's limit is its own bandwidth scaled by 18 / 18.9, the ratio of
the driver's limit to the driver's extracted bandwidth at slow behind the
package, so a stage that loses more than that share would take the driver under
18 GHz. It was 21.7 GHz with the 350 pH series coil, and it is now 21.8 GHz. The predriver's
limit is what its bench gave at slow with the schematic's wiring estimates, the
state in which the driver met its rows.

The benches that carry the PRBS pattern (``eye25``, ``eye32``, ``photo``,
``power``, ``settle25`` and the model bench's transistor eye) let the time step
grow to 10 ps, ``eye32`` to 5 ps and ``startup`` to 10 ns; ngspice's truncation-error control
still takes short steps at every edge. The extraction splits each hv NMOS into
one device a finger, which made these runs about three times slower. Against
0.5 ps a 1 ps limit moved the eye ratio at typical by 0.003 and halved the time,
and against 1 ps a 2 ps limit moved the eye ratio by 0.004 at tt and 0.005 at
fast, the swing by 0.2% and ``bias_shift_mv`` by at most 0.3 mV, and cut the analysis
time of ``eye25`` by a third (``signoff sim`` runs at tt and fast). Against 2 ps
the 10 ps limit moved the swing at tt by 0.07%, the eye ratio by 0.0006, the
ripple by 0.03 mV and ``bias_shift_mv`` by 0.01 mV, with 24% fewer time points
(hand runs of the ``eye25`` deck at tt on the extracted core; 5 ps gave the
same figures within 0.0001), and ``startup``'s 10 ns limit moved its settling
time by 3 ns and its largest Vce by 0.5 mV against 2 ns (see
``failures.rst``, "Sign-off over 30 minutes with every leaf drawn"). For the same reason the high hold before the pattern lasts 0.5 ns, down
from 3 ns. The run starts from the held-high operating point, self-heating
included, so a longer high hold changes nothing. The 3 ns low hold stays,
because it lets the other switch warm up, and the midpoint under data depends
on it: with 1 ns of each hold, ``bias_shift_mv`` at fast went from 16.5 to
29.4 mV in a ``signoff sim`` run. The modulator's orientation
and photocurrent are source voltages rather than parameters, so ``bias`` and
``photo`` change them without reloading the circuit, which takes about 13 s
with the extracted core.

Package capacitor and settled levels
------------------------------------

Two record runs stay out of the sign-off. ``make -j4 package`` reruns
``eye25`` at fast with an ideal capacitor of 50, 100, 150 and 300 pF across
the ``vlp`` and ``vln`` pins (``package_cap`` in ``bench/package.inc``), and
``bench/package.py`` writes the worst ripple and the least eye ratio of each
point to ``doc/package.rst``, with the capacitance that holds 50 mV by linear
interpolation between points. ``make -j2 settled`` runs ``settle25``, eight
PRBS7 periods (``bench/prbs25_long.inc``) after the same holds, at tt and fast
in both polarities, from ``signoff/records/rouvane.toml``, which includes the
sign-off configuration and adds that bench. ``bench/settled.py`` aligns and
measures each period on its own with the eye code of ``eye25`` and writes
``doc/settled.rst``. Both scripts fail on a missing or unreadable record.

Interconnect sweep
------------------

The modulator sits on another chip, so a bond or bump adds inductance between
each modulator pad and the modulator. ``make -j8 interconnect`` runs ``eye25``
and ``ac`` at slow and fast for 0, 100, 200 and 300 pH a side, once with the
series coil kept at 225 pH and once retuned so that the two add up to 225 pH
(25 pH at the least). ``bench/interconnect.py`` reads the worst value of each
row from each point's ``values.csv`` and writes ``doc/interconnect.rst``,
failed runs and missed rows included. The sweep is outside the sign-off, and
the rows at the slow and fast corners stand for it, since the eye is narrowest
at fast and the bandwidth least at slow.

.. include:: interconnect.rst

Crossed corners
---------------

The locked corners move process, supply and temperature together. We also ran,
once and outside the sign-off, the crossings that the specification's ranges
allow, with ``make -j8 crossings`` on ``signoff/crossings/rouvane.toml``. That
configuration includes the sign-off configuration, so it judges the same rows,
and adds the corners below. Slow process at 85 C is the locked slow corner and
slow process at 0 C the locked cold one.

The set holds two corners that a run outside the project had found worth a
look, fast devices at 85 C and slow devices at 0 C, both at the high vcc of
2.625 V (``fast_hot_high`` and ``slow_cold_high``), and each drawn block's own
bench. The results below come from ``make -j8 crossings`` on the present core,
behind the package (the crossings record run, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - res, cap
     - hbt
     - vcc
     - temp
     - Rails
   * - ``fast_hot_low``
     - ff
     - bcs
     - bcs
     - 2.375 V
     - 85 C
     - 2.6 and 3.1 V
   * - ``slow_devices_fast_passives``
     - ss
     - bcs
     - wcs
     - 2.375 V
     - 85 C
     - 2.6 and 3.1 V
   * - ``fast_devices_slow_passives``
     - ff
     - wcs
     - bcs
     - 2.625 V
     - 0 C
     - 2.7 and 3.2 V
   * - ``fast_hot_high``
     - ff
     - bcs
     - bcs
     - 2.625 V
     - 85 C
     - 2.7 and 3.2 V
   * - ``slow_cold_high``
     - ss
     - wcs
     - wcs
     - 2.625 V
     - 0 C
     - 2.7 and 3.2 V
   * - ``rails_high``
     - tt
     - typ
     - typ
     - 2.5 V
     - 27 C
     - 2.9 and 3.2 V
   * - ``rails_low``
     - tt
     - typ
     - typ
     - 2.5 V
     - 27 C
     - 2.6 and 2.9 V

Each block's short bench ran at every one of these corners and at cold:
``outstage_ac``, ``predriver_ac``, ``inbuf_s11``, ``casbias_dc``,
``trimdac_fullscale``, ``bias_master``, ``biasamp_gain`` and
``decoupling_ac`` for the drawn blocks, ``ac``, ``s11``, ``stb``, ``trim`` and
``ends`` for the driver's static rows, and ``eye25`` for the whole driver.
``startup`` ran at the six process crossings; it sets its own rails, so the two
rail crossings do not apply to it. The ``bias``, ``photo``, ``power`` and
``model`` benches were not run at the crossings, and ``trim`` ran its nominal
devices only.

Every row of the sign-off configuration held at every crossing but the ripple,
which was 70.2 to 73.3 mV there, under the 93.7 mV of the locked fast corner.
The table gives the closest figure of each group over the crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - Closest
     - Corner
     - Limit
   * - eye ratio, 25 Gb/s
     - 0.941
     - ``rails_high``
     - at least 0.70 (0.85 for ``eye_margin``)
   * - swing
     - 1.762 Vppd
     - ``slow_devices_fast_passives``
     - at least 1.5 Vppd
   * - Vce under data, cascode and other
     - 1.517 and 1.480 V
     - ``cold`` and ``fast_hot_high``
     - at most 2.0 and 1.6 V
   * - bias under data
     - 17.8 mV
     - ``slow_devices_fast_passives``
     - at most 20 mV
   * - bandwidth
     - 23.7 GHz
     - ``cold``
     - at least 18 GHz
   * - return loss
     - 18.5 dB
     - ``fast_devices_slow_passives``
     - at least 10 dB
   * - phase margin
     - 53.6 deg
     - ``fast_hot_low``
     - at least 45 deg
   * - start-up, cascode Vce
     - 1.867 V
     - ``fast_devices_slow_passives``
     - at most 2.0 V
   * - start-up, other Vce
     - 1.489 V
     - ``slow_devices_fast_passives``
     - at most 1.6 V
   * - start-up time
     - 3.33 us
     - ``cold``
     - at most 5 us
   * - gate oxide, under data and at power-up
     - 3.226 and 3.200 V
     - ``rails_high`` and ``slow_cold_high``
     - at most 3.3 V
   * - trim steps
     - 0.750 to 1.194
     - ``slow_devices_fast_passives``
     - 0.5 to 1.5
   * - ``predriver_ac`` bandwidth
     - 21.2 GHz
     - ``slow_devices_fast_passives``
     - at least 17.8 GHz
   * - ``outstage_ac`` bandwidth
     - 30.3 GHz
     - ``slow_devices_fast_passives``
     - at least 21.8 GHz
   * - ``inbuf_s11`` return loss
     - 10.9 dB
     - ``slow_devices_fast_passives``
     - at least 10 dB
   * - ``biasamp_gain``
     - 86.9 dB
     - ``slow_devices_fast_passives``
     - at least 70 dB
   * - ``casbias_dc`` resistance
     - 225.9 ohm
     - ``fast_devices_slow_passives``
     - at most 300 ohm
   * - ``decoupling_ac`` capacitance
     - 240.2 pF
     - ``slow_devices_fast_passives``
     - at least 125 pF
   * - ``trimdac_fullscale``
     - 0.873
     - ``slow_devices_fast_passives``
     - 0.90 to 1.10

One block figure misses its own configuration's limit. With slow devices and
fast passives at 85 C, the trim DAC's full-scale current is 0.873 of 63
masters, under the 0.90 of ``trim_fullscale``: the rppd degeneration is low
there, so the master runs at 110 uA, and the slow devices leave the units
less headroom on the DAC node at full scale. The trim steps there still lie
between 0.75 and 1.19 of the mean step. The ``bias`` row, which the full-scale
error feeds through the trim search at typical, was not run at the crossings,
so this crossing's bias error is not known. More drain headroom for the units,
as the note "Trim DAC full scale short at slow" in ``failures.rst`` says, would
take it out. We keep the locked corners as they are and add no row for the
crossings.

Definitions
-----------

The eye figures come from ``eye.py``. It aligns the known pattern with the
record by the delay of greatest correlation, then looks within half a bit of
that delay for the phase with the largest inner eye height, which is the eye
centre. The swing is the mean one level less the mean zero level there, the eye
ratio is the inner height over the swing, and a bit is in error when it lies on
the wrong side of the threshold halfway between the two mean levels. Every bit that the
record holds counts, 254 in ``eye25`` and 132 in ``eye32`` and ``photo``.

``stress.py`` walks the netlist from ``rouvane`` down to every npn13G2 and reads
the collector-emitter voltage that ``vce.inc`` records for each over the whole
run. The two output cascodes form one group and every other npn13G2 the other.
A device without a record fails the bench. ``vce.inc`` and the PRBS files are
generated (``make stimulus``) and a test checks that they match their
generators.

The bandwidth is the first frequency at which the gain from the source to the
modulator pins falls 3 dB under its 100 MHz value, and the peaking is the
largest gain over that same 100 MHz value, in dB. The tail check reads the tail
node against 0.7 vref. The tail is one rsil, so this ratio is also the tail
current over 0.7 vref across that rsil, and it does not need the resistor's
name, which the extraction does not keep. The tail current itself is the sum of
the two switches' emitter currents. The return loss is the least
value of -20 log10 abs(Sdd11) from 50 MHz to 12.5 GHz, with Sdd11 taken from the
differential voltage at the pins behind the 100 ohm source.

The bias is V(cathode) - V(anode) averaged over the one and zero levels. Each
level comes from its own operating point with the input held, as the mean from
0.3 to 0.5 ns of a short transient. A level read right after a handover carries
the other switch's self-heating, because the level servo is far slower than the
thermal time constant. ``bias.py`` runs the typical corner at codes 32 and 48,
interpolates the code that meets each target, checks it at typical and then runs
it at the row's corner with the same mismatch seed. The error is the worst
abs(bias - target) over the six targets.

Nearly all of the bench's time went into those operating points. From scratch,
ngspice's plain Newton start runs the HBTs' self-heating into NaN and gmin
stepping takes over, about 530 Newton iterations an operating point against
about 120 for a 0.5 ns transient at a 10 ps step (hand runs of one case of the
search at tt, sample 1, with ``rusage all``). So ``bias.py`` first works out the
first search case from scratch with the input held high and held low, and every
later operating point starts from the nodesets of the one at its own level,
which takes about 20 iterations. With one set of nodesets for both levels, taken
from the middle of the search held high, 8 of the 36 operating points fell back
to gmin stepping in sample 2 at tt and 21 in sample 4, and from the first search
case held high, a hand run of sample 4 lost every low level of the search that
way. So each held level has an ngspice run of its own: the starting run,
then the search and the check at the row's corner, each at both levels. Within a
run the cases set the rails, the trim pins and the data by altering their
sources, so the circuit loads once. The nodesets hold only the first iterations,
so each level is still the circuit's own solution. The transient lets its step
grow to 50 ps, since nothing moves after the operating point, and prints no
initial solution. The bench's output counts the operating points that still fell
back to gmin stepping, and one that falls back further, to ngspice's transient
operating point, stops the bench.

We ran the bench before and after this change back to back at each corner, four
samples each (``signoff sim signoff/rouvane.toml bias --corner CORNER --out
build/bias_old_CORNER``, then the same with ``build/bias_new_CORNER``). The trim
codes came out the same in all 16 runs, the DAC node voltages agree to the
printed 1 uV, and the levels at the row's corner to 4.5 uV (cold), so no error
moved by more than 4 uV. Over the 16 runs the analysis time fell from 872 to
240 CPU seconds. The netlist loading, which the analysis time leaves out, now
happens five times a run instead of twice; with it, the user CPU time of the
four ``signoff sim`` commands fell from 913 to 322 s. From the typical starting
points, 1 to 3 of the 12 operating points at slow and 1 in one sample at fast
still fell back to gmin stepping. Those runs were made before the package went
into the fixture. In the sign-off run of the README, behind the package, the
bench took 4.9 CPU minutes over its 16 runs (``make times``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Row figure before (mV)
     - Row figure after (mV)
     - Analysis time before (s)
     - Analysis time after (s)
   * - tt
     - 1.6240
     - 1.6240
     - 188.4
     - 59.0
   * - cold
     - 16.0842
     - 16.0832
     - 212.6
     - 51.6
   * - slow
     - 21.9310
     - 21.9310
     - 247.7
     - 64.2
   * - fast
     - 12.3201
     - 12.3201
     - 223.3
     - 65.5

The bias under data comes from ``midpoint.py``. The held midpoint is the mean
of V(outp) - V(outn) from 0.3 to 0.5 ns in the two held runs, the same levels
that the ``bias`` bench reads. The midpoint under data is the time mean over the
last whole PRBS7 period, less the share of its one extra one, which would
otherwise add (64 - 63)/127 of half the swing. ``bias_shift_mv`` is the
difference between the two. We do not take the held levels from the holds at
the start of the pattern run, because the level after the handover is still
moving with the switches' self-heating there.

The trim steps are read from the drain current of the selected steering device
at each code, in one DC sweep, so each code starts from the last one's
solution. The step figures are the smallest and largest difference between
neighbouring codes over the mean step. Only the typical corner is run, because
the trim search runs there and every other corner reuses its code.

The swing loss is 100 x (1 - swing with photocurrent / swing without). The start-up
time is the last moment at which any of the supply currents, the tail node, the
bias master's sense node or either cascode-bias drop is more than 2% from its
final value at 12 us (``settle.py``).
