Output stage small-signal bandwidth, switch bases to the modulator, with coils, pads and modulator
.include ../ip/coil.sp
.include modulator.sp
.include pad.sp

* The anode rail is vload, the cathode on outp sits 0.5 V above it, as pol = 0 in the driver.
.param vload=2.7 difference=0.5

xdut corep coren loadp loadn basep basen casbp casbn casp casn tail 0 outstage

* load rails
vlp vlp 0 {vload + difference}
vln vln 0 {vload}

* peaking coils, pads and modulator, as in ip/rouvane.sp
xshuntp vlp loadp 0 coil l=20p
xshuntn vln loadn 0 coil l=20p
xseriesp corep outp 0 coil l=225p
xseriesn coren outn 0 coil l=225p
xpadp outp vlp 0 pad
xpadn outn vln 0 pad
vorientation orientation 0 1
vlight light 0 1
xmodulator outp outn orientation light modulator

* cascode bases 0.75 V under each rail, standing in for casbias
vcasbp casbp_dc vlp -0.75
vcasbn casbn_dc vln -0.75
rcasbp casbp_dc casbp 220
rcasbn casbn_dc casbn 220
ccasbp casbp vlp 10p
ccasbn casbn vln 10p

* keep-alive sinks of trimdac
ikeepp casp 0 0.4m
ikeepn casn 0 0.4m

* Common level of the switch bases
* A stand-in for the driver's level servo holds the tail at 0.35 V. The
* 1 F capacitor opens the loop in every analysis but the operating point.
vtailset tailset 0 0.35
eservo servo 0 tailset tail 1000
rservo servo held 1meg
cservo held 0 1
elevel level 0 held 0 1

* differential drive through 50 ohm
vbasep sourcep level dc 0 ac 0.5
vbasen sourcen level dc 0 ac 0.5 180
rsourcep sourcep basep 50
rsourcen sourcen basen 50

.control
set num_threads=1
op
let tail_v = v(tail)
let level_v = v(level)
print tail_v level_v

ac dec 50 100meg 60g
let gain = mag(v(outp) - v(outn))/mag(v(basep) - v(basen))
meas ac gain_low find gain at=100meg
let relative = gain/gain_low
meas ac bw_hz when relative=0.70711 fall=1
let bw_ghz = bw_hz/1e9
print gain_low bw_ghz
rusage time
.endc
.end
