* Output stage: switching pair, cascodes, rsil tail and rsil loads
.subckt outstage corep coren loadp loadn basep basen casbp casbn casp casn tail gnd

* switching pair, basep pulls coren down
xswp casn basep tail gnd npn13G2 Nx=10           $ peak fT near 20 mA, the tail runs 23 to 38 mA
xswn casp basen tail gnd npn13G2 Nx=10

* cascodes
xcasp corep casbp casp gnd npn13G2 Nx=10         $ matches the switch current density, 19 fF on the output
xcasn coren casbn casn gnd npn13G2 Nx=10

* emitter bleeds
* These keep a little current in each cascode while the bias is still absent, so
* its emitter cannot float up under the clamped base and over-stress the switch.
xbleedp casp gnd gnd rppd w=0.5u l=19u             $ 10 kohm, 90 to 160 uA, equal on both sides
xbleedn casn gnd gnd rppd w=0.5u l=19u

* tail, 0.35 V at T over 11.55 ohm gives 30.3 mA at typical
xtail tail gnd gnd rsil w=40u l=64.8u             $ RL/2.857, wide for 38 mA at the fast corner

* loads, 32.75 ohm plus 0.25 ohm of shunt coil makes RL = 33 ohm, I x RL = 1.0 V
xloadp loadp corep gnd rsil w=16u l=73.6u        $ 16 um holds about 47 contacts for the 15 mA mean
xloadn loadn coren gnd rsil w=16u l=73.6u
.ends outstage
