* Cascode base bias, one per load rail
.subckt casbias rail casb nbias gnd

* Base level, about 0.72 V under the rail
xload rail casb gnd rsil w=5u l=157u                 $ 220 ohm, 291 ohm at slow
xsink casb nbias source gnd sg13_hv_nmos w=136u l=0.5u ng=4  $ 3.4 times the master, four wide fingers give 3.2 mA at tt
xsense source gnd gnd rsil w=6.8u l=143u

* Decoupling to gnd
* Gate oxide of the hv NMOS, channel inverted with 1.85 to 2.45 V on the gate.
* A bank from casb to its rail would sit at 0.75 V, at the hv threshold, and
* hold little charge. Each instance carries the model's 35 ohm of gate
* resistance, so the eight give 4.4 ohm in series with 14 pF.
xdecouple1 gnd casb gnd gnd sg13_hv_nmos w=40u l=10u ng=1   $ 1.8 pF a finger, 14 pF in all
xdecouple2 gnd casb gnd gnd sg13_hv_nmos w=40u l=10u ng=1
xdecouple3 gnd casb gnd gnd sg13_hv_nmos w=40u l=10u ng=1
xdecouple4 gnd casb gnd gnd sg13_hv_nmos w=40u l=10u ng=1
xdecouple5 gnd casb gnd gnd sg13_hv_nmos w=40u l=10u ng=1
xdecouple6 gnd casb gnd gnd sg13_hv_nmos w=40u l=10u ng=1
xdecouple7 gnd casb gnd gnd sg13_hv_nmos w=40u l=10u ng=1
xdecouple8 gnd casb gnd gnd sg13_hv_nmos w=40u l=10u ng=1

* Power-up clamp
* While nbias is low, the clamp follower drives the sink's own sense resistor
* from 0.61 of the rail and pulls casb to about 2.07 V at a 3.1 to 3.2 V rail, so
* the cascode emitter sits at 1.3 V (cold) to 1.4 V (hot). With the emitter
* bleeds in outstage, the idle switch under the cascode then stays below 1.5 V
* and the cascode below 1.9 V. Sharing the sense resistor keeps the handover
* from stacking both currents, which would pull casb far below its clamp level.
* The level divider carries only 12 uA and cannot charge the 1 pF clamp gate
* during a rail ramp, so the speed-up MIM makes level follow the rail.
xtop rail level gnd rppd w=0.5u l=205u               $ 12 uA at a 3.2 V rail, the only standing current
xbottom level gnd gnd rppd w=0.5u l=325u             $ level at 0.61 of the rail
xhold level gnd cap_cmim w=10u l=10u
xspeedup rail level cap_cmim w=40u l=40u             $ 2.4 pF, so level follows a 1 us rail ramp
xlift clamp nbias level level sg13_hv_pmos w=12u l=1u $ strong enough to follow a 1 us rail ramp into the 1 pF
xdrop clamp nbias gnd gnd sg13_hv_nmos w=0.5u l=10u   $ weak, holds the clamp gate at gnd in operation
xclamp casb clamp source gnd sg13_hv_nmos w=200u l=0.5u ng=4
xslow clamp gnd cap_cmim w=26u l=26u                  $ 1 pF, so the clamp lets go only after the sink is up

.ends casbias
