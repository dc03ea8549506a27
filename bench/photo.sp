Rouvane swing with and without the photocurrent, pol = vcc
.include ../ip/rouvane.sp
.include modulator.sp
.include pad.sp
.include prbs25.inc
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
alterparam polarity=1
rusage time
reset
foreach photo 1 0
  alter vlight dc = $photo
  tran 2p 9.1n 0 10p
  let vdiff = v(outp) - v(outn)
  wrdata photo$photo vdiff
end
rusage time
.endc
.end
