* Current reference master and servo reference divider
.subckt bias vcc gnd vref nbias refsense servoref

* nbias master, 1 mA
* The reference amplifier holds refsense at vref. Every k mA sink elsewhere is
* this device with w and ng times k over rsil w = k x 2u, l = 143u.
xmaster vcc nbias refsense gnd sg13_hv_nmos w=40u l=0.5u ng=4
xrmaster refsense gnd gnd rsil w=2u l=143u $ 500 ohm at tt, so vref over it is 1.00 mA

* nbias decoupling, gate oxide with about 1.4 V on the gate
* It holds the shared gate line against the sinks' drain edges.
xdecouple1 gnd nbias gnd gnd sg13_hv_nmos w=40u l=10u ng=1  $ 1.8 pF a finger, 7 pF and 9 ohm in all
xdecouple2 gnd nbias gnd gnd sg13_hv_nmos w=40u l=10u ng=1
xdecouple3 gnd nbias gnd gnd sg13_hv_nmos w=40u l=10u ng=1
xdecouple4 gnd nbias gnd gnd sg13_hv_nmos w=40u l=10u ng=1

* servoref = 0.7 vref
* Ten equal rppd units, three above the tap and seven below, so the ratio
* holds whatever the sheet and contact resistance.
xrdiv1 vref div1 gnd rppd w=1u l=10u $ 2.6 kohm unit, 26 kohm and 19 uA from vref in all
xrdiv2 div1 div2 gnd rppd w=1u l=10u
xrdiv3 div2 servoref gnd rppd w=1u l=10u
xrdiv4 servoref div4 gnd rppd w=1u l=10u
xrdiv5 div4 div5 gnd rppd w=1u l=10u
xrdiv6 div5 div6 gnd rppd w=1u l=10u
xrdiv7 div6 div7 gnd rppd w=1u l=10u
xrdiv8 div7 div8 gnd rppd w=1u l=10u
xrdiv9 div8 div9 gnd rppd w=1u l=10u
xrdiv10 div9 gnd gnd rppd w=1u l=10u
xcservoref servoref gnd cap_cmim w=40u l=40u $ 2.4 pF, 13 ns with the 5.5 kohm tap
.ends bias
