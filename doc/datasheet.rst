Rouvane datasheet
=================

Rouvane is a 25 Gb/s NRZ driver for a lumped electro-absorption modulator, a
hard block in IHP SG13G2. It drives at least 1.5 Vppd into a 60 fF modulator that
returns 1 to 3 mA of photocurrent, with the modulator DC-coupled between its two
outputs. Each output has its own 33 ohm load to its own load rail, so the rail
difference sets the modulator's reverse bias in either sign, and a 6-bit trim
sink, steered into the anode side by the ``pol`` pin, cancels the offset that the
mean photocurrent leaves across the loads. Every current is a reference voltage
over a kit resistor, so the swing follows the load resistors over process and
temperature. The block carries its own decoupling, and every figure below was
taken with the supplies behind a package.

Block diagram
-------------

::

            vcc 2.5 V                                              vlp        vln    2.6 to 3.2 V
                                                                    |          |
                                                               shunt coil  shunt coil
   inp --+                                                          |          |
         +-- pad -- coil -- inbuf ---- predriver ------- outstage --+-- series coil -- outp --+
   inn --+                  44 ohm     pair, followers,  switch pair,  series coil -- outn --+ modulator
                            to vtt     level shift       cascodes,                             60 fF, 1 to 3 mA
                                          ^              2 x 33 ohm,   ^          ^
                                          | level servo  rsil tail     |          |
                                          |                  casbias --+          +-- trimdac <-- trim[5:0], pol
                                          |                                           and keep-alive sinks
   vref ----------------------------------+-- bias: three amplifier loops, rsil and rppd references

   vlp, vln, vcc -- decoupling: 48 hv NMOS gate-oxide fingers from each load rail to gnd, 4 from vcc,
                    8.2 pF of MIM across the load rails

Every leaf block is drawn: the input buffer (``inbuf``), the predriver, the
output stage (``outstage``), the supply decoupling (``decoupling``), the cascode
bias (``casbias``), the trim DAC (``trimdac``), the bias (``bias``) and its
amplifier (``biasamp``). Every figure below that says "extracted core"
simulates their extracted layouts with capacitance, and only the lumped coil
models and the wiring between the blocks are schematic.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - ``inp``, ``inn``
     - input
     - CML, common mode vcc - 0.4 V, 200 mVppd and up, 50 ohm a side
     - data
   * - ``outp``, ``outn``
     - output
     - 1.5 to 3.2 V
     - modulator terminals
   * - ``vlp``, ``vln``
     - supply
     - 2.6 to 3.2 V
     - load rails of ``outp`` and ``outn``; their difference sets the bias
   * - ``vcc``, ``gnd``
     - supply
     - 2.5 V within 5%
     - input buffer, predriver and bias
   * - ``vref``
     - input
     - 0.500 V
     - reference; the swing is proportional to it. ``vref`` feeds two resistor
       dividers, so it draws current, and the swing follows the voltage at the
       pin. Drive it from a low-impedance source, as the sign-off does.
   * - ``t5`` to ``t0``
     - static input
     - 0 or vcc
     - trim code, about 98 uA a step (``t5`` is the most significant bit)
   * - ``pol``
     - static input
     - 0 or vcc
     - 0 puts the cathode on ``outp`` and the trim on ``outn``; vcc puts the
       cathode on ``outn`` and the trim on ``outp``

Absolute maximum ratings
------------------------

The npn13G2 devices set the limits. A cascode, whose base sits on a decoupled,
low-impedance bias, may see at most 2.0 V from collector to emitter, and any
other npn13G2 at most 1.6 V. The block keeps inside both as long as the pins
stay in the ranges below and vcc and vref are within their operating ranges
whenever a load rail is up. There each cascode base is held 0.75 V under its
own rail by ``casbias`` (with a speed-up capacitor, so that the level follows a
rail ramp), and both cascodes carry at least the 0.4 mA keep-alive current, so
an off cascode keeps its base-emitter voltage and the switch under it stays
clamped.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Rating
     - Worst simulated
     - Run
   * - ``vlp``, ``vln``
     - 3.2 V, with trim codes 0 to 63 in either polarity
     - cascode 1.557 V, other 1.398 V (rows ``ends_vce_*``)
     - sign-off run, extracted core
   * - ``vcc``
     - 2.625 V
     - cascode 1.535 V, other 1.416 V under data (rows ``vce_*``)
     - sign-off run, extracted core
   * - Power-up order
     - all supplies together, load rails 5 us first, or vcc and vref 5 us
       first, each ramped in 1 us. Not safe: a load rail up while vcc is below
       its range. Switching vcc off with the rails held, a slower vcc ramp after
       the rails and a brown-out of vcc each put more than 1.6 V on a switch,
       and fail. Bring vcc and vref up before the load rails or with them, and
       take the load rails down first.
     - cascode 1.828 V, other 1.451 V (rows ``startup_vce_*``)
     - sign-off run, extracted core
   * - Gate oxide of the decoupling banks (``vlp``, ``vln``, ``vcc``, cascode
       bases, nbias to gnd)
     - 3.3 V, the kit's rating for its hv devices
     - 3.233 V under data, 3.200 V at power-up (rows ``gate_oxide``
       and ``gate_oxide_startup``)
     - sign-off run, extracted core
   * - Temperature
     - 0 to 85 C
     - all rows at 0 C and 85 C
     - sign-off run, extracted core

The safe ranges in these ratings are those that the sign-off simulations
covered, and no device was stressed in silicon.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
   * - vcc
     - 2.375 V
     - 2.5 V
     - 2.625 V
   * - Anode-side load rail
     - 2.6 V
     - 2.7 V
     - 3.2 V, less the rail difference
   * - Rail difference, cathode side above anode side
     - 0.3 V
     - 0.5 V in the eye benches
     - 0.5 V
   * - vref
     - 
     - 0.500 V
     - 
   * - Temperature
     - 0 C
     - 27 C
     - 85 C
   * - Data
     - 
     - 25 Gb/s NRZ
     - 32 Gb/s (stretch row)
   * - Load
     - 
     - 60 fF, 2 mA + 1 mA tanh(1.333 (V - 0.4 V)) of photocurrent, behind an
       80 um pad with ESD diodes on each pin
     - 
   * - Supply feed, each of ``vcc``, ``vlp`` and ``vln``
     - 
     - 0.5 nH and 0.1 ohm from its source (the sign-off's package)
     - 
   * - Interconnect, each output pad to the modulator
     - 0 pH
     - 0 pH in the sign-off
     - 200 pH, with the series coil set to 225 pH less the interconnect

The sign-off corners are tt (tt devices, 2.5 V, 27 C, anode rail 2.7 V), slow
(ss and wcs, 2.375 V, 85 C, 2.6 V), fast (ff and bcs, 2.625 V, 0 C, 2.7 V) and
cold (ss and wcs, 2.375 V, 0 C, 2.6 V).

Supply network and modulator interconnect
-----------------------------------------

Every figure of this datasheet was taken with ``vcc``, ``vlp`` and ``vln`` each
fed from its source through 0.5 nH and 0.1 ohm, which stands for a bump and a
package trace, and with nothing between each modulator pad and the modulator.
The ground is ideal.

Each load rail carries the current of its own side, so the current of ``vlp``
steps by the tail current, 23 to 38 mA over the corners, with every bit, and
that of ``vln`` the other way. The ``decoupling`` cell returns the switched
part through hv NMOS gate oxide: 48 fingers of 150 x 15 um from each rail to
gnd, about 480 pF a rail, so the two banks stand in series across the rails,
and one 8.2 pF MIM across the rails for the fastest edges. Four more fingers
decouple ``vcc``. Every gate sits on a rail, so its channel is inverted and its
oxide sees at most the rail. The cascode bases and nbias decouple to gnd through
gate oxide of their own.

The kit's hv MOS model puts 35 ohm on the gate of every device, so each bank
has about 1.1 ohm in series, and that resistance, not the capacitance, sets most
of the ripple. The bank is as large as the lane's budgets allow: its Activ is
51.6% of the cell's area, under the kit's 55% chip maximum, and the whole
lane holds 27,840 um2 of MIM, under a fifth of the 174,800 um2 that the kit
recommends for a chip. The gate-oxide model is quasi-static and leaves out the
resistance of the inverted channel itself, which we estimate at about 27 ohm
a finger, so on silicon the banks will damp the rails a little more and
decouple them a little less than simulated.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
     - cold
   * - Ripple of ``vlp - vln`` at the pins under 25 Gb/s PRBS7 (mV peak to peak)
     - 73.1
     - 53.7
     - 93.7
     - 71.4
   * - Highest voltage on either rail pin (V)
     - 3.226
     - 3.118
     - 3.233
     - 3.124
   * - Highest voltage on any decoupling gate under data (V)
     - 3.226
     - 3.118
     - 3.233
     - 3.124
   * - Highest voltage on any decoupling gate at power-up (V)
     - 3.200
     - 3.100
     - 3.200
     - 3.100

The figures come from ``eye25`` and ``startup`` in the sign-off run, extracted
core, the worst of the two polarities or of the three supply orders. The ripple
moves the modulator bias at a few hundred MHz by as much, while the eye rows,
the Vce rows and the mean bias still hold. It misses the 50 mV that we aimed
at. A transmitter chip that needs 50 mV must add capacitance across ``vlp`` and
``vln`` at the pins. ``make -j4 package`` (the package record run, extracted
core, before the predriver, bias amplifier and trim DAC were redrawn with fewer
fingers, which moved the fast ripple of the sign-off run by 0.2 mV) reran
``eye25`` at fast with an ideal capacitor across the two rail pins:

.. include:: package.rst

About 134 pF across the pins, interpolated between the 100 and 150 pF points,
holds the ripple at 50 mV at fast. The capacitor moves the rails' resonance
with the package, so the fast eye ratio falls with it, to 0.850 at 150 pF,
which is the limit of ``eye_margin``, and 0.856 at 300 pF. The table gives the
worse of the two polarities.

A bond or bump between each modulator pad and the modulator adds to the series
coil. ``make -j8 interconnect`` ran ``eye25`` and ``ac`` at slow and fast with
0, 100, 200 and 300 pH on each side (the interconnect record run, extracted
core, before the cascode bias, trim DAC, bias and decoupling were drawn as
they are now), with the 225 pH series coil kept and with it retuned so that the
two add up to 225 pH. With the retuned coil, every row of the sweep (bit errors,
swing, eye, ``eye_margin``, bandwidth, peaking and the two Vce rows) holds from 0
to 200 pH at both corners, so a 125 pH series coil serves 100 pH of
interconnect and a 25 pH coil serves 200 pH. With the coil kept at 225 pH,
100 pH already takes the peaking at fast to 3.67 dB, over its 3.5 dB. At 300 pH
the fast corner misses whichever coil is used (an eye ratio of 0.849 with
25 pH, 0.807 with 225 pH). The sweep ran only ``eye25`` and ``ac``, so the
bias, photocurrent and start-up rows were not run with interconnect, and it was
not rerun on the present core. The whole table is in ``doc/benches.rst``.

Lane budget
-----------

A short-reach transmitter chip carries four lanes and needs MIM for its
clocking too, so one lane holds at most 35,000 um2 of MIM, a fifth of the kit's
recommended chip total (MIM.gR), and its decoupling cell at most 55% Activ over
its own area, so that four lanes side by side keep the chip's Activ maximum
(AFil.g1) and its 65% in any 800 um window (AFil.g3). ``tests/test_lane.py``
reads both from the drawn GDS.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - MIM of one lane, every instance of every leaf
     - 27,840 um2
   * - Lanes that fit MIM.gR's 174,800 um2
     - 6.3
   * - Decoupling cell
     - 476,772 um2, Activ 245,850 um2 (51.6%)
   * - Leaf area of one lane, every instance
     - 671,922 um2

Settled levels
--------------

The sign-off's ``eye25`` record ends 14.1 ns after the start of its held states, when
the switch temperatures and the level servo are still settling. ``make -j2
settled`` (the settled record run, extracted core, before the predriver, bias
amplifier and trim DAC were redrawn with fewer fingers) runs eight PRBS7 periods,
44.6 ns, at tt and fast in both polarities, and reads each period's swing and
eye ratio on its own.

.. include:: settled.rst

Over the eight periods the swing rises by 2 to 8%, most at fast with
pol = vcc (1.926 to 2.080 Vppd), and from the seventh period on it moves by
less than 0.5% a period. The eye ratio stays within 0.012 of its first period's
(0.898 to 0.899 at fast with pol = 0). The levels settle with the switches'
temperature and the level servo, over tens of nanoseconds. The sign-off's
``eye25`` reads the first two periods, so its swing is a little under the
settled one and its eye ratio is the settled one.

Electrical characteristics
--------------------------

The table is written by ``doc/characteristics.py`` from the values of the
``signoff run signoff/rouvane.toml`` in one run of ``.ci/run`` on a clean clone
(the sign-off run, in the rest of this document), which also gives the README's
results table. Min and Max are taken over the four corners, both polarities
where a bench runs both, and the fixed-seed mismatch samples of the ``bias`` row
(four at each corner) and of the trim rows (four at tt). Typ is the worst value
at tt. "Extracted core" means
the drawn blocks extracted and the rest schematic, and "model" the Python model
with its parameters from block runs at the same corner.

.. include:: characteristics.rst

The energy row is a stretch row and is missed. The load-rail blocks and the bias
alone take about 100 mW, which is what 4 pJ/bit allows at 25 Gb/s, so the
topology cannot reach it. The ``rail_ripple`` row is missed too, for the reason
given under "Supply network and modulator interconnect", and stands open in
``signoff/pending``. The slow bandwidth is 18.61 GHz with pol = vcc and
18.77 GHz with pol = 0.

Model figures
-------------

The ``model`` bench sets the model's parameters from block runs at each corner,
runs the model's PRBS7 eye, and runs a transistor eye under the same stimulus.
The tables below come from ``make -j8 model`` (the model record run), which runs
that bench at each corner and at four vcc values, and then the long records and
sweeps through the model. That run was made on the core before the cascode
bias, the trim DAC, the bias and the gate-oxide decoupling were drawn, and it
has not been rerun since, so its figures describe that core. The sign-off
run's ``model_agreement`` and ``model_swing`` rows, on the present core, are in
the table above. The
model's noise is an estimate from ``.noise`` at the held levels, integrated from
100 MHz to 200 GHz, because ngspice has no periodic noise analysis and its
devices are silent in a transient. The eye at a bit-error
ratio of 1e-12 is the noise-free eye less 2 x 7.03 times that estimate.

.. include:: model_record.rst

The vcc sweep checks the level servo's room at its worst, 0 C. Down to 2.35 V
the transistor swing holds at 1.86 Vppd. At 2.30 V, 3% under the lowest vcc of
the operating conditions, the swing falls to 1.73 Vppd and the model's bias error
rises to 33.4 mV (15.7 mV at 2.35 V), so the servo's room ends a little under
the specified range.

The model's levels under data are read within 0.3 ns of a step, so it carries no
drift slower than that. Over a long pattern we expect the switch temperatures and
the level servo to settle between the two held states, which no run here covers,
so the long-record figures describe a driver that has just left a hold, as the
transistor eye does.

Typical curves
--------------

.. list-table::

   * - .. image:: eye25_tt.png
     - .. image:: eye25_slow.png
   * - 25 Gb/s PRBS7 eye at tt, both polarities, extracted core, sign-off run.
     - The same at slow.
   * - .. image:: response.png
     - .. image:: model_eye_prbs31_tt.png
   * - Source to modulator at slow, tt and fast, extracted core with the
       photocurrent off, from the model bench's AC runs in the model record run.
     - PRBS31, a million bits, tt, model, model record run.
   * - .. image:: bias_trim.png
     - .. image:: swing_photocurrent.png
   * - Bias against the trim code at tt, both polarities, model, model record
       run. The model's parameters come from pol = 0 runs, and pol = vcc is
       their mirror.
     - Swing against the mean photocurrent at tt and slow, model, model record
       run.

.. list-table::

   * - .. image:: layout_inbuf.png
     - .. image:: layout_predriver.png
     - .. image:: layout_outstage.png
     - .. image:: layout_casbias.png
   * - Input buffer, 10,477 um2
     - Predriver, 34,720 um2
     - Output stage, 7,724 um2
     - Cascode bias, 22,318 um2, placed twice
   * - .. image:: layout_trimdac.png
     - .. image:: layout_bias.png
     - .. image:: layout_biasamp.png
     -
   * - Trim DAC, 57,678 um2
     - Bias, 11,508 um2
     - Bias amplifier, 9,469 um2, placed three times
     -

.. image:: layout_decoupling.png

Supply decoupling, 476,772 um2.

How to use it
-------------

**Polarity.** Choose ``pol`` from the modulator's orientation. With ``pol`` = 0 the
cathode is on ``outp``, so the cathode rail is ``vlp``, and the trim sinks from
the ``outn`` side. With ``pol`` = vcc everything mirrors: the cathode is on
``outn``, the cathode rail is ``vln``, and the trim sinks from ``outp``.

**Rails.** Put the anode rail at 2.6 V or more and the cathode rail the target
bias above it, for example 2.7 V and 3.1 V for 0.4 V. The cathode rail may not
exceed 3.2 V. The mean photocurrent then pulls the bias down across both loads
and series coils, about 72 ohm in all, which at 2 mA is 144 mV. The trim current
across the anode-side load, about 3.1 mV a code at tt, puts it back, so the code
for a 0.3 to 0.5 V target lands near the middle of the range (43 to 46 at tt in
the sign-off run).

**One trim at typical.** Set the rails for the target, then step the code until
the mean of ``V(cathode) - V(anode)`` is nearest the target. The code is
monotonic under mismatch (its steps lie between 0.917 and 1.072 of the mean step
in the sign-off run), so a single search suffices. Keep that code over supply and
temperature. In the sign-off run the bias then stayed within 23.0 mV of its
target at every corner (slow at worst), against the 50 mV of the specification,
and under data the midpoint moves by at most a further 17.8 mV.

**Reference.** The tail current is 0.7 vref over an rsil resistor, so the swing
scales with vref. Table "Reference voltage" of the model record gives the swing
at 0.45, 0.50 and 0.55 V. ``vref`` feeds two resistor dividers, so it draws
current, and the swing follows the voltage at the pin. Drive it from a
low-impedance source, as the sign-off does.

**Start-up.** Bring vcc and vref up before the load rails or with them, and take
the load rails down first (see the ratings). Every bias current settles within
3.32 us of power-up (cold, sign-off run).
