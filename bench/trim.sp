Rouvane trim DAC steps, all 64 codes, both polarities, input held with the trimmed side on
.include ../ip/rouvane.sp
.include modulator.sp
.include pad.sp
.include fixture.inc

* The trim pins come from one swept code line here, not from the fixture's sources.
xdut inp inn outp outn vlp vln vcc 0 vref c5 c4 c3 c2 c1 c0 pol rouvane
vcode codeline 0 0
bc5 c5 0 v = v(vcc)*(floor(v(codeline)/32 + 1e-3) - 2*floor(v(codeline)/64 + 1e-3))
bc4 c4 0 v = v(vcc)*(floor(v(codeline)/16 + 1e-3) - 2*floor(v(codeline)/32 + 1e-3))
bc3 c3 0 v = v(vcc)*(floor(v(codeline)/8 + 1e-3) - 2*floor(v(codeline)/16 + 1e-3))
bc2 c2 0 v = v(vcc)*(floor(v(codeline)/4 + 1e-3) - 2*floor(v(codeline)/8 + 1e-3))
bc1 c1 0 v = v(vcc)*(floor(v(codeline)/2 + 1e-3) - 2*floor(v(codeline)/4 + 1e-3))
bc0 c0 0 v = v(vcc)*(floor(v(codeline) + 1e-3) - 2*floor(v(codeline)/2 + 1e-3))

* The trimmed side conducts, so its cascode emitter, the DAC's load, sits at its lowest level.
.param held={1 - 2*polarity}
vsourcep sourcep 0 {vdd - 0.4 + 0.1*held}
vsourcen sourcen 0 {vdd - 0.4 - 0.1*held}

.save @n.xdut.xtrimdac.xsteern.nsg13_hv_nmos[ids] @n.xdut.xtrimdac.xsteerp.nsg13_hv_nmos[ids]

.control
set num_threads=1
foreach polarity 0 1
  alterparam polarity=$polarity
  reset
  dc vcode 0 63 1
  if $polarity = 0
    let current = @n.xdut.xtrimdac.xsteern.nsg13_hv_nmos[ids]
  else
    let current = @n.xdut.xtrimdac.xsteerp.nsg13_hv_nmos[ids]
  end
  let steps = current[1,63] - current[0,62]
  let step_mean = mean(steps)
  let trim_lsb_ua = 1e6*step_mean
  let trim_step_min = vecmin(steps)/step_mean
  let trim_step_max = vecmax(steps)/step_mean
  print trim_lsb_ua trim_step_min trim_step_max
end
rusage time
.endc
.end
