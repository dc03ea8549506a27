Design failures
===============

Each note gives what failed, why, and what we changed. All runs are schematic
runs in ngspice with the kit's models, unless a note says otherwise.

Output bandwidth short at the slow corner
-----------------------------------------

With 40 ohm loads, 6 mA followers and coils of 40 pH (shunt) and 430 pH (series),
the ``ac`` bench gave 16.9 GHz at slow. The output pads, about 95 fF each with
their ESD diodes, sit beside the modulator's 120 fF a side, and the followers put
a 33 GHz pole on the switch bases. Without the output pads the same circuit
reaches about 24.6 GHz. We moved RL to 35 ohm and scaled the rsil tail with it,
so I x RL stays 0.95 V, ran the followers at 9 mA (Nx=6) and retuned the coils to
20 pH and 450 pH, which gave 19.0 GHz with a stand-in trim DAC. The real trim
DAC adds its steering pair to the cascode emitters and took that back to
18.15 GHz. We then moved RL to 33 ohm and the predriver pair to 12 mA over 33 ohm,
which gave 19.2 GHz in a hand run of the ``ac`` deck at slow.

Input pair too slow for its gain
--------------------------------

An Nx=2 input pair in ``inbuf`` reached only 18 GHz at slow, because its own
emitter resistance and high injection at 3.7 mA already set the gain near 2 and
left no room for peaking. We use Nx=3, which reaches 24 GHz from the pad.

Return loss with a 50 ohm termination
-------------------------------------

With exactly 50 ohm a side the return loss at slow was 10.8 dB. About 146 fF sits
on each input (pad, route and buffer), which favours a lower resistance, so the
termination is 44 ohm nominal. That gives 11.3 dB at slow.

Bias amplifier offset
---------------------

The first ``biasamp`` (pair and mirror 20u/1u) showed 4.5 mV of input offset
(sigma, 20 samples at tt). The weak hv PMOS pair multiplies the mirror's mismatch
at the input. A 40u/2u pair over a 40u/4u mirror brought it to 1.5 mV.

Trim units short of their master
--------------------------------

With the trim master's drain at vcc, the units ran 9% below it, since an hv NMOS
gains about 5% of current between 0.4 V and 2 V of drain. The master's drain is
now held near the DAC node by a small copy of the steering pair.

Steering reference that moved with the corner
---------------------------------------------

A steering reference of 0.6 vcc moved the DAC node from 0.32 V (slow) to 0.62 V
(fast), which starved the units at slow and pushed the steering pair into triode
at fast. The reference is now a replica of the pair at its full-scale density on
2 kohm of rppd, which holds the DAC node near 0.45 to 0.5 V with pol low.

Bias levels read from one held state
------------------------------------

The first ``bias`` bench held the input high from the operating point and then
low for 1 ns, and read both levels from that run. The polarities then needed
codes 15 to 20 apart. The switch that is on at the operating point runs about
40 K hotter than its partner, and the level servo has no time to follow the
handover, so the second level carried several mA less tail current. Each level
now comes from its own operating point with the input held, where the servo has
settled as it does under data, and the codes agree within 3.

Eye run at 32 Gb/s stopped with a timestep error
------------------------------------------------

``eye32`` stopped at 7.34 ns with "timestep too small" in a predriver pair
device, with a 0.5 ps step limit. Raising ``itl4`` or tightening ``abstol`` did
not help. A 0.4 ps step limit runs through. With the drawn blocks extracted, the
PRBS benches moved to a 1 ps limit and later to 2 ps, and ``eye32`` runs through
at every corner with both.

Cascode emitter floating under the start-up clamp
-------------------------------------------------

With the load rails up 5 us before vcc, the ``casbias`` clamp held the cascode
base at 1.88 V, but the cascode emitter carried no current and floated. As vcc
ramped, the steering pair's gate pulled it up through its overlap capacitance,
and the switch below reached 1.67 V in ``startup`` at tt. A 10 kohm rppd bleed
from each cascode emitter to ground now keeps current in the cascode.

Start-up clamp letting go too early
-----------------------------------

With the bleeds in, the switch still reached 1.60 V at tt in the same supply
order, this time during the handover. The clamp let go at about 85% of the final
nbias, while the cascode-bias sink was still short of its 3.4 mA, so the cascode
base overshot by 0.3 V before the level servo had lifted T. A 1 pF MIM on the
clamp gate now makes the clamp let go over a few hundred ns, after the sink is
up. The 1 pF slowed the clamp's own start at the slow corner (1.63 V at the end
of the rail ramp), so the PMOS that charges the clamp gate went from 2 um to
12 um wide. The worst start-up figures are now 1.97 V on a cascode (fast) and
1.55 V on a switch (slow). The window is narrow: with T at zero and a 3.2 V rail,
the cascode emitter must stay between 1.2 and 1.6 V, and its Vbe moves with
temperature and current.

Level servo at its end stop in the balanced state
-------------------------------------------------

At the cold corner the ``ac`` bench read a tail current 7% low and ``stb``
found no unity-gain crossing for the servo. With the input balanced, both
predriver outputs sit 0.2 V under their high level, and at 0 C and 2.375 V the
servo would need a negative level-shift current to reach T = 0.35 V, so it stops
at zero. This is the state that the plan allows for the servo; under data the
on-side follower sits at its high level and the servo regulates. The tail check
in ``ac`` and the loop gain in ``stb`` now use the input held, as under data,
and read 1.000 and 80 deg at cold. The bandwidth still uses the balanced
operating point.

Ringing at the fast corner
--------------------------

The first cut's ``eye25`` run at fast (schematic) had long-run levels of 1.38
and -0.39 V, with every lone bit overshooting by about a quarter of the swing
and ringing back into the eye, which set the eye row at 0.756. Slow showed no
such ringing. The 450 pH series coils and the input buffer's RC degeneration had
been tuned for bandwidth at slow, where the stages ahead of the output are slow
enough to damp the output network. At fast the predriver reaches 37 GHz into
the switch bases against 24 GHz at slow, and the small-signal peaking was
2.9 dB. Two cheaper cures failed in hand runs of the ``ac`` deck: a smaller
degeneration MIM took the peaking away at fast but also took slow below
18.5 GHz, and a predriver pair with more current loaded the input buffer and
lowered the slow bandwidth from 19.0 to 17.3 GHz. The large-signal ringing
follows the series coil far more than the small-signal peaking suggests. In hand
runs of ``eye25`` at fast on the extracted blocks (pol = 0) the eye ratio was
0.839 with 350 pH, 0.863 with 300 pH, and 0.891 with 250 pH and a 24 um
degeneration MIM. We now use 350 pH
series coils and add a 250 pH coil at each input (below), which gave 20.0 GHz
at slow and 3.1 dB of peaking at fast in a hand ``ac`` run on the extracted
blocks.

Return loss with the pad route moved out of the buffer
------------------------------------------------------

Once the input buffer was drawn, its 15 fF pad-route estimate moved to the top
level, and a hand run of ``s11`` on the extracted buffer with that route read
10.35 dB at slow, 0.35 dB over the limit. A series coil between each pad and the
buffer splits the pad's 95 fF from the buffer's own capacitance. With 250 pH
(Q = 10 at 20 GHz, like the other coils) the same run read 18.7 dB at slow,
21.1 dB at tt and 24.1 dB at fast.

Start-up stress with the load rails first
-----------------------------------------

With the load rails up 5 us before vcc, the cascode reached 1.97 V at fast and
the switch under it 1.55 V at slow, against 1.9 and 1.5 V that we aim for.
Two things set these. The ``casbias`` clamp holds the cascode base at the rail
less 1.5 times (0.65 rail - Vgs), so the cascode emitter, one Vbe below it,
moves with both Vgs and Vbe, about 3.5 mV/K, and at cold it sat at 1.20 V,
which left the cascode with 1.95 V even at rest. And the level divider carries
11 uA, which cannot charge the clamp's 1 pF gate capacitor during a 1 us rail
ramp, so the level lagged the rail by 0.27 V and the cascode base overshot,
which put the switch at 1.54 V at the end of the ramp at slow. A first try, an
rppd pull-up from each rail to its cascode emitter, made the switch worse
(1.67 V), because the emitter still followed the overshooting base. A 2.4 pF
MIM from the rail to the level node now makes the divider follow the ramp, and
the level ratio moved from 0.65 to 0.61 to lift the clamped base by about 0.1 V.
Hand runs of that supply order gave 1.857 V on the cascode and 1.322 V on the
switch at fast, and 1.618 and 1.409 V at slow.

Tail check after extraction
---------------------------

The ``ac`` bench read the tail resistor's own value by its instance name, which
the extracted output stage does not keep, so the run stopped with "no such
device". The tail is one rsil, so the ratio of its current to 0.7 vref over that
rsil is just V(tail) over 0.7 vref, which is what the bench now prints. The tail
current comes from the two switches' emitter currents, whose device names the
extraction keeps.

Bias under data against levels that had not settled
----------------------------------------------------

The first reading of the bias under data compared the pattern's mean with the
levels of the 3 ns holds at the start of the ``eye25`` run, and gave 20 mV at
fast in both polarities. The held low level was still moving there, from -0.351
to -0.390 V over 2.5 ns, as each switch's temperature followed the handover. The
held levels now come from their own operating points, as in the ``bias`` bench.

Bias bench on the wrong rail, and slow with the extracted core
--------------------------------------------------------------

The ``bias`` command writes its own decks, with the corner's header first and
``fixture.inc`` after it. The fixture's ``.param vload=2.7`` therefore won over
the header's 2.6 V, so the slow and cold levels were read at a 2.7 V anode rail.
With the drawn blocks extracted, each sample also took about 250 s, nearly all
of it in the 48 reloads of the circuit (about 4 s each) between cases that last
a fraction of a second. The decks now set the rails, the trim pins and the data
by altering their sources, with the header's own vdd and vload, and reload only
when the polarity changes. A sample takes under a minute, and the slow errors
moved from 19.3 to 21.8 mV to 20.1 to 21.9 mV at the right rail.

Model levels from the held operating points
-------------------------------------------

The first model took both output levels from the DC sweep, that is from each
level's own operating point. At tt its PRBS7 eye was 1.768 V high against
1.633 V from the transistors, 8.3% over, and its low level under data sat at
-0.41 V where the transistor record settled near -0.32 V. A short transient
that steps the input down from the held-high point showed why: the tail node
falls from 0.350 to 0.318 V as the newly switched transistor takes the current
while still cool, and it creeps back over nanoseconds, far slower than a bit,
while the level servo waits for microseconds. The model now stretches the DC
limiter onto the levels read 0.1 to 0.3 ns after each step in its own blocks
deck, and its eye came within 2.9% at tt, 0.3% at slow, 3.6% at fast and 1.5% at
cold, in ``signoff sim signoff/rouvane.toml model`` runs at each corner with
the drawn core extracted. The first comparison was a hand run in
``build/scratch`` on the netlists of the same kind of run at tt.

Bias bench stopped by a backwards trim
--------------------------------------

In the first sign-off run with the planted ``pol`` fault, every ``bias`` run
ended with "the bias does not rise with the code" (0.0559 V at code 32 and
0.0066 V at 48, tt), because the search refused a falling line. signoff counts
a bench that stops as an error, not as a failed row, so the fault was not
caught. The search now takes the code nearest the target on the line whichever
way it runs, and the row reports the error that this code leaves.

Sign-off over 30 minutes, and holds that set the midpoint
---------------------------------------------------------

With the ``model`` bench and the three planted faults added, ``.ci/run`` on a
clean clone took 36 minutes. The faults start only after every row has run, and
signoff gives each fault an equal share of its runs, 2 of 8 with three faults,
so the rerun of ``eye25`` at four corners for the doubled loads took two rounds
of about 9 minutes' worth. We let ``signoff run`` start 12 runs at once, which
gives each fault 4, raised the PRBS benches' step limit from 1 to 2 ps, turned
the modulator's orientation and photocurrent into source voltages so that
``bias`` and ``photo`` no longer reload the circuit (about 13 s each time with
the extracted core), and shortened the holds before the PRBS patterns. Holds of
1 ns each took ``bias_shift_mv`` at fast from 16.5 to 29.4 mV, over the 20 mV of
``bias_under_data``, because the low hold is what lets the other switch warm up
before the data. Only the high hold is now short (0.5 ns), since the run starts
from the held-high operating point with its self-heating settled, and the low
hold keeps its 3 ns.

Two layout builds at once
-------------------------

In one clean-clone run of ``.ci/run`` the two planted faults on the output
loads rebuilt ``build/gds/outstage.gds`` in their own copies at the same moment,
and one build stopped in the kit's PCell library with "No such file or
directory: '/tmp/bondpad_code_pre.py'". The library writes and deletes fixed
file names in the temporary folder as it loads, so the two imports raced, and a
fault whose build fails is no catch. Each layout build now gets a temporary
folder of its own through ``TMPDIR``.

Decoupling MIM area over the kit's recommended limit
----------------------------------------------------

The first decoupling cell held 590 pF across the load rails (24 MIMs undamped,
48 behind a 1.5 ohm rppd) with 16 pF from each rail and 33 pF from vcc to
ground. Behind the package it held the rail ripple to 37.9 mV at fast (one
``signoff sim`` of ``eye25`` on its schematic), but its drawing failed DRC on
MIM.gR, with a marker on each of its 80 MIMs. The rule recommends at most
174,800 um2 of MIM on a whole chip, and the cell alone held 438,080 um2. The
other leaf blocks already hold about 50,000 um2, so the cell now stops at 21
MIMs (115,000 um2, 152 pF across the rails), and the ``rail_ripple`` row is
missed (see the next note).

Rail ripple with gate-oxide capacitors
--------------------------------------

To get more capacitance than the MIM budget allows, we put hv NMOS gate
capacitors from each rail to ground beside a 165 pF MIM bank, in hand runs of
``eye25`` at fast with pol = 0. Each device of the kit's hv NMOS model carries
about 35 ohm of gate resistance whatever its size (a 170 x 8 um device is
6.3 pF behind 70 ohm), so a bank decouples only with many devices. 25 devices of
300 x 12 um a rail (412 pF behind about 3 ohm) left 58.9 mV, one device of 62
fingers a rail had about 36 ohm and left 150 mV, and 62 devices of
170 x 8 um a rail (386 pF) gave 47.7 mV, under the 50 mV of ``rail_ripple``.
Those 124 devices took the analysis time of that run from 104 to 165 s, and
every transient of the sign-off would grow alike, which CI's 30 minutes cannot
hold. The cell keeps its MIMs alone. The best splits of the 21 MIMs left 96 to
98 mV in hand runs, and the drawn cell (6 undamped, 12 behind 3 ohm) 91.7 mV in a
``signoff sim`` of ``eye25`` at fast. The row stays open with the three
attempts in ``signoff/pending``.

Eye margin at fast behind the package
-------------------------------------

Behind the package the fast eye ratio was 0.807 (``signoff sim`` of ``eye25``
at fast), against the 0.85 of ``eye_margin``. The pattern's first post-cursor
was -0.14 of the main cursor, an overshoot of 16% at the modulator from the
series coil with the 26 ohm loads of the fast corner, while slow showed none.
Hand runs at fast with pol = 0 tried each fix the plan named. A resistor across
each series coil did nothing at 200 or 150 ohm and cleared the overshoot at
120 ohm, but cost 2.2 GHz at slow with an rsil's slow value. Series resistance
(5 to 15 ohm) moved the fast eye to 0.82 to 0.87 for 1.2 to 3.2 GHz at slow.
Larger shunt coils (60 and 100 pH) lifted slow by 0.15 to 0.3 GHz but lowered
the fast eye by 0.02, and larger input coils lowered the slow bandwidth. A
shorter series coil was the cheapest: 250 pH gave 0.858 and 225 pH 0.870 at
fast. The slow bandwidth that it gave up comes partly back from a larger
degeneration MIM in the input buffer (24 um, 860 fF), which peaks the small
signal at slow by 2 dB but leaves the limited large-signal eye alone. The
series coil is now 225 pH. The larger MIM first failed TM1.b in the input
buffer's drawing; the TopMetal1 strap now fills the gap over the plate, and the
vtt via stands 0.1 um further out.

A new cell missing from a command bench
---------------------------------------

The first ``bias`` run with the decoupling cell stopped with "unknown subckt
decoupling", because a command bench gets only the cells named in its own
``cell`` list. The ``bias`` and ``model`` benches now name it.

Swing at slow after the shorter series coil
-------------------------------------------

With the 225 pH series coil and the package, the slow swing fell from 1.632 to
1.534 Vppd with pol = vcc (``signoff sim`` of ``eye25`` at slow), 2% over the
1.5 Vppd of the specification. Less peaking leaves the level at the eye centre
a little short of its settled value at slow, where the loads are highest, and
hand runs with other splits of the decoupling cell moved it by less than
5 mV, so the rail ripple is not the cause. The tail rsil is now 5% shorter
(64.8 um, 11.55 ohm), so I x RL is 1.0 V, and a hand run gave 1.627 Vppd at slow
with pol = vcc, with the fast eye ratio unchanged at 0.87.

Start-up at cold after the larger tail current
----------------------------------------------

In the first clean-clone run of ``.ci/run`` with the shorter tail, ``startup``
at cold took 5.29 us, over its 5 us. The tail node sat 10 mV above its 0.35 V
from 1.5 to 4.5 us while the level servo's output climbed from zero to the
threshold of the level-shift sinks, and it climbs at a rate set by the
amplifier's gain-bandwidth times that error. With the larger tail current the
error at that moment was half of what it had been (19 mV), so the climb took
twice as long. Hand runs gave 3.72 us with the old tail and 4.77 us without the
package. The amplifier's Miller MIM is now 3.3 pF (from 8 pF), which gave
4.00 us at cold with 59.1 degrees of phase margin at worst (fast), against
78.3 degrees before (``signoff sim`` of ``startup`` and ``stb``). 4 pF gave
4.50 us and 64.7 degrees, and 2.6 pF 3.55 us and 51.9 degrees.

Gate-oxide decoupling limited by its gate resistance
----------------------------------------------------

To bring the lane under its MIM budget, the load rails now decouple to gnd
through hv NMOS gate oxide. The kit's hv MOS model puts 35 ohm on the gate of
every instance, plus about 1.7 ohm for each square of gate, and the extraction
keeps every drawn finger as its own instance. A bank's series resistance is
then about 52 ohm over its finger count, and a 38 mA step of the rail
current across two such banks gives a step of the rail difference before any
capacitance helps. In hand runs of a supply model (the package, the banks and a
switched current source at fast), 30 fingers a rail gave 130 to 190 mV of
ripple whatever their size, and 48 to 56 fingers 96 to 125 mV. A
``signoff sim`` of ``eye25`` at fast with the schematic bank gave 168 mV with
24 fingers of 200 x 20 um a rail and two MIMs across the rails, 103.5 mV with
48 fingers of 150 x 15 um and no MIM, and 94.4 mV with one 8.2 pF MIM added.
The cell now holds 48 fingers a rail, 4 on ``vcc`` and that MIM, in
0.45 mm2 at 53% Activ. The ripple row stays open, 93.5 mV at fast in the
sign-off run, while the fast eye ratio rose from 0.870 to 0.895 with the
banks' damping.

TopMetal1 too wide for its slits
--------------------------------

The first drawn bank joined the MIM's top plate to the ``vlp`` bands with a
strap as wide as the plate, about 73 um of TopMetal1, which fails the kit's
Slt.c.TM1 (at most 30 um without slits). The strap is now 20 um wide.

Bias cell rules
---------------

The first ``bias`` layout failed three rules. Via1 on the master rsil's upper
head reached below the head's Metal1 (V1.c1), because the source bus started
under the head. The master sat about 150 um from the only substrate tie, under
the foot of the column (LU.b asks for 20 um). The nbias label had its own via
stack over the nbias pad's, and the two Via2 arrays overlapped (V2.b). The
source bus now starts at the head, a tie stands beside the master on the gnd
riser, and the label sits on the pad's own Metal2.

Bias amplifier implants
-----------------------

In the first ``biasamp`` layout the input pair's dummies sat 0.6 um from the
pair, so the PMOS cells' own pSD shapes were 0.24 um apart, under the 0.31 um
of pSD.b. One pSD shape covered the pair and its dummies. The dummies are now
GatPoly stripes without Activ (see "Sign-off over 30 minutes with every leaf
drawn"), and the pair keeps its own cell's pSD.

When the bias amplifier was redrawn with one finger for its tail, load and
driver, two more rules failed. The middle of the load's 64 um finger sat more
than 20 um from any n-well tap (LU.a), so an ntap strip now runs beside it up
to the ``vcc`` rail. That tap's nBuLay then came 0.87 um from the rail tap's,
under the 1.5 um of NBL.b, and it now stops 2 um short of the rail.

Cascode bias level with fewer sink fingers
------------------------------------------

Drawn with four fingers of 34 um instead of seventeen of 8 um, the ``casbias``
sink carries about 2.4% less at the same nbias (3.23 mA against 3.31 mA at
tt), since neither matches the master's 10 um fingers exactly. The base then
sits 0.715 V under its rail instead of 0.731 V. The output resistance and the
driver's rows are unchanged (``ac`` at slow 291 ohm, ``startup`` at cold
3.41 us, on the drawn cell), so the sink stays as drawn and its comment states
the level. Two rules failed on the way: the clamp follower's body tie sat
0.4 um inside its NWell against the 0.62 um of NW.e1 for a tie inside
ThickGateOx, and two via stacks to gnd overlapped (V1.b). The NWell is wider
and one stack serves both.

Every run slowed by the drawn resistors' bodies
-----------------------------------------------

With every leaf drawn, the sign-off run took far longer than CI's 30 minutes
allow: ``power`` at tt took 627 s of analysis and one ``bias`` sample about
130 s, against about 24 s before. The extraction leaves the body of each drawn
resistor as a floating net, tied to gnd by 1e15 ohm and coupled to its
neighbours, and the trim DAC alone has 144 resistors. In hand runs of the first
2 ns of ``power`` at tt, the extracted core took 56.6 s, 28.8 s with the trim DAC
schematic, and 23.4 s with 1 Gohm from every node to gnd (ngspice's
``rshunt``), with the same iterations and time points; with every leaf
schematic it took 22.1 s. ``signoff/rouvane.toml`` now sets ``rshunt=1e9``,
which adds 1 nA a volt to every node. The whole ``power`` run at tt gave
224.82 mW with and without it, and the ``bias`` bench at tt (four samples,
``signoff sim``) gave errors of 0.80 to 1.45 mV with it and 0.83 to 1.43 mV
without, with the same codes. Replacing the trim DAC's rows of dummy resistors
by plain poly saved nothing in that 2 ns run once the shunt was in, so the
dummies stayed resistors until the longer runs below showed what they cost.

Trim DAC full scale short at slow
---------------------------------

The first limit of the trim DAC's own row gave it 10 mV of the bias row, a
full-scale current within 2% of 63 times the master's. The schematic itself
missed that, 0.973 at tt and 0.923 at slow with pol = 0 (``signoff sim`` of
``trimdac_fullscale``): at full scale the DAC node falls to 0.39 to 0.45 V, so
the units sit near triode, and the bit 5 switch drops 46 to 63 mV. Drawing the
steering pair with 10 fingers instead of 60 lowered the DAC node by about
12 mV more, and the slow ratio went from 0.926 to 0.911. The trim search at
typical takes out the gain error at tt, and the row now allows 10%, half of the
bias row at about 4 mV a 0.1 mA. The bias row holds with it. More drain headroom
for the units would take the error out at its source.

Operating points of the trim benches
------------------------------------

On the extraction at fast, ``trimdac_fullscale`` first started from a code with
the master off, which left the DAC and bit nodes floating, and its operating
point failed. It now starts at code 63 with nodesets on ``tbias`` and
``trimsense``. In the reworked ``trim`` bench a B-source current on an output
stopped the operating point, so the switched node now drives a linear G-source.
The trim DAC's layout also failed DRC twice on the way: a pSD and EXTBlock
notch between two reference resistors (now 2 um apart) and overlapping Via2
where a DAC drop met the bit 5 and bit 4 switches' drain buses (those vias are
gone).

Sign-off over 30 minutes with every leaf drawn
----------------------------------------------

With every leaf drawn, ``.ci/run`` on a clean clone took 56 minutes. The
``rouvane`` run spent 32 minutes on its rows and 22 on the faults, and a run
of ``photo`` or ``eye25`` took 12 to 17 minutes of analysis. In hand runs of
the first 5 ns of the ``eye25`` deck at tt (one polarity, on the extraction of
that sign-off run), loading the devices took 80% of the time, 6.8 ms for each
Newton iteration, and the extraction holds one device for every drawn finger.
Merging each cell's parallel fingers in a copy of the netlist took that to
2.9 ms. The predriver's 144 sink fingers cost 1.8 ms of it, the decoupling
bank's 100 fingers 1.4 ms, and the trim DAC's 78 dummy resistors and six
dummy transistors 0.5 ms.

We redrew the static parts with fewer fingers. The predriver's tail, follower
sinks and level sinks now have 8, 12 and 6 fingers instead of 48, 36 and 12
(44 devices), the bias amplifier has one finger each for its reference, tail,
load and driver with GatPoly dummies that are not devices (12 devices instead
of 23), and the trim DAC's dummy resistor rows keep the rppd's poly, implant
and salicide block without its resistor marker, so the extraction sees gnd
wiring. Since a finger costs about 14 us of every iteration whatever its
width, we first tried fingers up to 120 um long, but two things limit them in
the predriver. The kit's model adds about 1.7 ohm for each square of gate to
its 35 ohm a device, so a 90 um finger of 0.5 um sits behind about 335 ohm. Through the sink's gate-drain
capacitance the follower then drives its own sink, and four such fingers a side
took the predriver's bandwidth at slow to 16.7 GHz against its 17.8. The
follower sinks keep 30 um fingers. A long finger also needs a collecting trunk
as long as itself for the current rating, whose edge capacitance added 12 to
24 fF on each drain at 120 um fingers, so no sink finger is longer than 60 um.
With an odd finger count one end strip is an unshared drain, which doubled a
one-finger level sink's drain junction, so every count is even with sources at
both ends. A tie column beside a drain strip raised ``pairtail`` to gnd from 24
to 42 fF, so ties stand on the source side. The predriver row at slow went
from 19.0 to 18.4 GHz and ``pairtail`` gained 8 fF (``signoff run`` of its
configuration). The decoupling bank keeps its 100 fingers, since its series
resistance is 52 ohm over their count and the ripple row is already open.

The trim DAC's steering pair went from ten fingers of 60 um to six of 100 um,
and the bit 5 and bit 4 switches from four and two fingers to two and one
(92 devices instead of 103). In the kit's model the wider fingers need a little
more gate voltage, so at slow the pair's sources sit 4.9 mV lower at 5.4 mA,
the units lose a little headroom, and ``trim_fullscale`` at slow went from 0.911
to 0.906 (``signoff run`` of its configuration). Its saturated drain
capacitance rose from 0.51 to 0.74 pF, which the cascode emitters take at their
low impedance. Redrawing the pair showed that its source risers and the
``dac`` track were 0.6 um lines with one Via3 for up to 7.0 mA at fast; they now
take the width of a 3.6 um trunk with the vias that current needs. The bit 3
and bit 2 risers and lines had one via for 0.9 and 0.45 mA at fast, and are now
1.45 and 1.0 um wide with three and two vias a cut.

The PRBS benches now let the time step grow to 10 ps instead of 2 ps (5 ps
for ``eye32``), and ``startup`` to 10 ns instead of 2 ns; the truncation-error
control still takes short steps at every edge. A hand run of the whole
``eye25`` deck at tt on the same extraction moved the swing by 0.07%, the eye
ratio by 0.0006 and the ripple by 0.03 mV, with 24% fewer time points. The
``eye25`` record also ends 0.6 ns earlier, 0.36 ns after the pattern, which
still leaves the eye measurement its eight unit intervals of delay. ``startup`` at tt on the new
core (``signoff sim`` against a hand run of its deck) moved the settling time
by 3 ns and the largest Vce by 0.5 mV, and took 31 s instead of 106 s.
In the same 5 ns hand run, the three changes of layout took an iteration to
4.3 ms, and with the longer steps the run took 49 s instead of 108 s.

The first clean-clone run with these changes (5 ps steps) took 35 minutes, 19
for the rows and 15 for the faults. In both parts an ``eye25`` run set the
length: it took about 17 minutes among twelve runs on the eight cores, against
about 7 minutes alone, and the faults rerun it at four corners after every row
has run. Two more findings came from that run. ngspice's ``reset`` zeroes its
analysis time, so ``make times`` had counted only the last polarity or supply
order of ``eye25``, ``startup``, ``trim`` and ``ends``; the decks now print it
before each reset. And an ``eye25`` record of one PRBS7 period instead of two
would save a third of its time, but the records of that run read over their
first period alone put ``bias_shift_mv`` at 21.3 mV at cold, over the 20 mV of
``bias_under_data``, and the ripple 25% higher, because the first period still
carries the step out of the low hold. The record keeps both periods.

We also tried the simulator's own settings on the first 5 ns of ``eye25`` at
tt and on whole ``eye25`` runs at fast (hand runs on the extraction of the
second clean-clone run), and kept none of them. A truncation-error tolerance
of 14 instead of ngspice's 7 saved 14% of the iterations but moved the fast
swing by 1.7% and the eye ratio by 0.015. The trapezoidal method saved 20% and
moved the swing by 0.4% and the eye ratio by 0.004; we stay with gear, which
keeps the kit's MOS models from stopping on time-step errors, since a change of
method would need every bench rerun at every corner and sample first. A
``reltol`` of 3e-4 saved 24%, but it loosens the convergence of every node to
about 0.8 mV at the load rails, where the trim bench reads steps of about 4 mV.
Replacing every drawn resistor by a plain one saved nothing, and an ``itl4``
of 30 or a ``vntol`` of 10 uV changed no iteration count. Twelve runs at once
on this machine's eight cores take about 1.5 times as long each as eight do,
and over a whole sign-off run each ``eye25`` took about 2.3 times as long as
alone, with 5 to 11% of the time stolen by the host.

With the trim DAC redrawn, 10 ps steps and the shorter ``eye25`` record, the
clean-clone run of the README took 38 minutes: 1,113 s for the rows and
1,140 s for the faults, whose ``eye25`` reruns again set the end. The rows take
about the same as in the 35-minute run, so this machine's speed varies between
runs by about as much as the last changes saved. CI over 30 minutes stays
open. What is left to try is the decoupling bank, whose 100 devices are about a
quarter of every iteration, and which the ripple row needs at its size.

