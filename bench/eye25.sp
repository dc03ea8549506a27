Rouvane eye at 25 Gb/s, PRBS7, both polarities
.include ../ip/rouvane.sp
.include modulator.sp
.include pad.sp
.include prbs25.inc
.include vce.inc
.include fixture.inc

xdut inp inn outp outn vlp vln vcc 0 vref t5 t4 t3 t2 t1 t0 pol rouvane

* 200 mVppd into the matched input, common mode vdd - 0.4 V
bsourcep sourcep 0 v = vdd - 0.4 + 0.1*v(data)
bsourcen sourcen 0 v = vdd - 0.4 - 0.1*v(data)

.save v(outp) v(outn)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach polarity 0 1
  alterparam polarity=$polarity
  reset
  tran 0.5p 17.2n 0 0.5p
  let vdiff = v(outp) - v(outn)
  wrdata eye25_pol$polarity all
end
rusage time
.endc
.end
