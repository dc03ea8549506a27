Rouvane trim DAC steps, all 64 codes, both polarities, from the trimmed side's load drop
.include ../ip/rouvane.sp
.include modulator.sp
.include pad.sp
.include fixture.inc

* The trim pins come from one swept code line here, not from the fixture's sources.
* The line runs from -1 to 64; its two ends hold codes 0 and 63 with the test
* current on.
xdut inp inn outp outn vlp vln vcc 0 vref c5 c4 c3 c2 c1 c0 pol rouvane
vcode codeline 0 0
.func code(line) {min(max(line, 0), 63)}
bc5 c5 0 v = v(vcc)*(floor(code(v(codeline))/32 + 1e-3) - 2*floor(code(v(codeline))/64 + 1e-3))
bc4 c4 0 v = v(vcc)*(floor(code(v(codeline))/16 + 1e-3) - 2*floor(code(v(codeline))/32 + 1e-3))
bc3 c3 0 v = v(vcc)*(floor(code(v(codeline))/8 + 1e-3) - 2*floor(code(v(codeline))/16 + 1e-3))
bc2 c2 0 v = v(vcc)*(floor(code(v(codeline))/4 + 1e-3) - 2*floor(code(v(codeline))/8 + 1e-3))
bc1 c1 0 v = v(vcc)*(floor(code(v(codeline))/2 + 1e-3) - 2*floor(code(v(codeline))/4 + 1e-3))
bc0 c0 0 v = v(vcc)*(floor(code(v(codeline)) + 1e-3) - 2*floor(code(v(codeline))/2 + 1e-3))

* The trimmed side conducts, so its cascode emitter, the DAC's load, sits at its lowest level.
.param held={1 - 2*polarity}
vsourcep sourcep 0 {vdd - 0.4 + 0.1*held}
vsourcen sourcen 0 {vdd - 0.4 - 0.1*held}

* The trim current flows through the trimmed side's cascode into its rsil load,
* so each step shows in the load's drop with the photocurrent off. A known
* 100 uA pulled from the trimmed output through the same load turns volts into
* amperes. The load's resistance moves by about 2% from code 0 to 63, so it is
* measured at both ends and taken at each step's level between them.
* A B-source current on an output stopped the operating point, so the switched
* node drives a linear G-source instead.
btest test 0 v = u(-0.5 - v(codeline)) + u(v(codeline) - 63.5)
gtestp outp 0 test 0 {polarity*100u}
gtestn outn 0 test 0 {(1 - polarity)*100u}

.save v(xdut.loadp) v(xdut.corep) v(xdut.loadn) v(xdut.coren)

.control
set num_threads=1
alterparam photo=0
foreach polarity 0 1
  alterparam polarity=$polarity
  rusage time
  reset
  dc vcode -1 64 1
  if $polarity = 0
    let drop = v(xdut.loadn) - v(xdut.coren)
  else
    let drop = v(xdut.loadp) - v(xdut.corep)
  end
  let level0 = drop[1]
  let level63 = drop[64]
  let load0 = (drop[0] - drop[1])/100u
  let load63 = (drop[65] - drop[64])/100u
  let middle = (drop[2,64] + drop[1,63])/2
  let load = load0 + (load63 - load0)*(middle - level0)/(level63 - level0)
  let steps = (drop[2,64] - drop[1,63])/load
  let step_mean = mean(steps)
  let trim_lsb_ua = 1e6*step_mean
  let trim_step_min = vecmin(steps)/step_mean
  let trim_step_max = vecmax(steps)/step_mean
  print trim_lsb_ua trim_step_min trim_step_max
end
rusage time
.endc
.end
