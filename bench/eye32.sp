Rouvane eye at 32 Gb/s, PRBS7
.include ../ip/rouvane.sp
.include modulator.sp
.include pad.sp
.include prbs32.inc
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
tran 2p 7.9n 0 5p
let vdiff = v(outp) - v(outn)
wrdata eye32 vdiff
rusage time
.endc
.end
