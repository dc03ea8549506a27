Rouvane loop gain of the three bias loops
.include modulator.sp
.include pad.sp
.include fixture.inc

* input held high, so the level servo works where it does under data
vsourcep sourcep 0 {vdd - 0.3}
vsourcen sourcen 0 {vdd - 0.5}

* The top level of ip/rouvane.sp, gnd on 0, with each amplifier's feedback input on a net
* of its own. A 1 GH coil closes each loop at DC and a 1 F cap injects the test signal there.
xinputp inp inputp 0 coil l=250p
xinputn inn inputn 0 coil l=250p
xroutep inp 0 cparasitic c=15f
xrouten inn 0 cparasitic c=15f
xinbuf inputp inputn bufp bufn vcc 0 nbias inbuf
xpredriver bufp bufn basep basen vcc 0 nbias servo predriver
xoutstage corep coren loadp loadn basep basen casbp casbn casp casn tail 0 outstage
xshuntp vlp loadp 0 coil l=20p
xshuntn vln loadn 0 coil l=20p
xseriesp corep outp 0 coil l={series}
xseriesn coren outn 0 coil l={series}
xcasbiasp vlp casbp nbias 0 casbias
xcasbiasn vln casbn nbias 0 casbias
xtrimdac casp casn pol t5 t4 t3 t2 t1 t0 tbias trimsense trimref nbias vref vcc 0 trimdac
xdecoupling vlp vln vcc 0 decoupling
xbias vcc 0 vref nbias refsense servoref bias
xrefamp vref refsense_loop nbias vcc 0 biasamp
xtrimamp trimref trimsense_loop tbias vcc 0 biasamp
xservoamp tail_loop servoref servo vcc 0 biasamp

* loop breaks
lbreakref refsense refsense_loop 1g
lbreaktrim trimsense trimsense_loop 1g
lbreakservo tail tail_loop 1g
cinjectref injectref refsense_loop 1
cinjecttrim injecttrim trimsense_loop 1
cinjectservo injectservo tail_loop 1
vinjectref injectref 0 dc 0 ac 0
vinjecttrim injecttrim 0 dc 0 ac 0
vinjectservo injectservo 0 dc 0 ac 0

.control
set num_threads=1

* reference loop
alter @vinjectref[acmag] = 1
ac dec 20 10 10g
let gain = -v(refsense)/v(refsense_loop)
let phase = 180/pi*cph(gain)
let magnitude = mag(gain)
meas ac unity_hz when magnitude=1 fall=1
meas ac phase_unity find phase when magnitude=1 fall=1
let phase_margin_deg = 180 + phase_unity
print phase_margin_deg

* trim loop
alter @vinjectref[acmag] = 0
alter @vinjecttrim[acmag] = 1
ac dec 20 10 10g
let gain = -v(trimsense)/v(trimsense_loop)
let phase = 180/pi*cph(gain)
let magnitude = mag(gain)
meas ac unity_hz when magnitude=1 fall=1
meas ac phase_unity find phase when magnitude=1 fall=1
let phase_margin_deg = 180 + phase_unity
print phase_margin_deg

* level servo
alter @vinjecttrim[acmag] = 0
alter @vinjectservo[acmag] = 1
ac dec 20 10 10g
let gain = -v(tail)/v(tail_loop)
let phase = 180/pi*cph(gain)
let magnitude = mag(gain)
meas ac unity_hz when magnitude=1 fall=1
meas ac phase_unity find phase when magnitude=1 fall=1
let phase_margin_deg = 180 + phase_unity
print phase_margin_deg
rusage time
.endc
.end
