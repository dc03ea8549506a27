Design failures
===============

Each note gives what failed, why, and what we changed. All runs are schematic
runs in ngspice with the kit's models, unless a note says otherwise.

Output bandwidth short at the slow corner
-----------------------------------------

With 40 ohm loads, 6 mA followers and coils of 40 pH (shunt) and 430 pH (series),
the ``ac`` bench gave 16.9 GHz at slow. The output pads, about 95 fF each with
their ESD diodes, sit beside the modulator's 120 fF a side, and the followers put
a 33 GHz pole on the switch bases. We moved RL to 35 ohm and scaled the rsil tail
with it, so I x RL stays 0.95 V, ran the followers at 9 mA (Nx=6) and retuned the
coils to 20 pH and 450 pH. The same bench then gave 19.0 GHz.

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
not help. A 0.4 ps step limit runs through.
