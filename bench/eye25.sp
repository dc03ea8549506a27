Rouvane eye at 25 Gb/s, PRBS7, both polarities
.include ../ip/rouvane.sp
.include modulator.sp
.include pad.sp
.include prbs25.inc
.include vce.inc
.include fixture.inc

xdut inp inn outp outn vlp vln vcc 0 vref t5 t4 t3 t2 t1 t0 pol rouvane series={series}

* 200 mVppd into the matched input, common mode vdd - 0.4 V, or held at +1 or -1
* The hold is a source, not a parameter, so that it changes without a reload.
vheld held 0 0
bsourcep sourcep 0 v = vdd - 0.4 + 0.1*(v(data)*(1 - abs(v(held))) + v(held))
bsourcen sourcen 0 v = vdd - 0.4 - 0.1*(v(data)*(1 - abs(v(held))) + v(held))

.save v(modulatorp) v(modulatorn) v(vlp) v(vln) v(gateoxide)

* highest voltage on a gate-oxide decoupling bank: the rails, vcc, both cascode bases and nbias
bgateoxide gateoxide 0 v = max(max(max(v(vlp), v(vln)), v(vcc)), max(max(v(xdut.casbp), v(xdut.casbn)), v(xdut.nbias)))

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach polarity 0 1
  alterparam polarity=$polarity
  rusage time
  reset

  * bias at rest, each level from its own operating point as in the bias bench
  alter vheld dc = 1
  tran 10p 0.5n 0 10p
  let vdiff = v(modulatorp) - v(modulatorn)
  wrdata eye25_high_pol$polarity vdiff
  alter vheld dc = -1
  tran 10p 0.5n 0 10p
  let vdiff = v(modulatorp) - v(modulatorn)
  wrdata eye25_low_pol$polarity vdiff

  * data
  alter vheld dc = 0
  tran 2p 14.1n 0 10p
  let vdiff = v(modulatorp) - v(modulatorn)
  wrdata eye25_pol$polarity all

  * load rails at the pins, ripple over the last pattern period
  let rails = v(vlp) - v(vln)
  let upper = (v(vlp) + v(vln) + abs(rails))/2
  meas tran rails_high max rails from=8.58n to=13.66n
  meas tran rails_low min rails from=8.58n to=13.66n
  meas tran rail_max_v max upper
  meas tran gate_oxide_max_v max v(gateoxide)
  let rail_ripple_mv = 1000*(rails_high - rails_low)
  print rail_ripple_mv rail_max_v gate_oxide_max_v
end
rusage time
.endc
.end
