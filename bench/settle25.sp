Rouvane eye at 25 Gb/s over eight PRBS7 periods, for the settled levels
.include ../ip/rouvane.sp
.include modulator.sp
.include pad.sp
.include prbs25_long.inc
.include fixture.inc

xdut inp inn outp outn vlp vln vcc 0 vref t5 t4 t3 t2 t1 t0 pol rouvane series={series}

bsourcep sourcep 0 v = vdd - 0.4 + 0.1*v(data)
bsourcen sourcen 0 v = vdd - 0.4 - 0.1*v(data)

.save v(modulatorp) v(modulatorn)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach polarity 0 1
  alterparam polarity=$polarity
  rusage time
  reset
  tran 2p 44.6n 0 10p
  let vdiff = v(modulatorp) - v(modulatorn)
  wrdata settle25_pol$polarity vdiff
end
rusage time
.endc
.end
