Rouvane power from every supply at 25 Gb/s, PRBS7
.include ../ip/rouvane.sp
.include modulator.sp
.include pad.sp
.include prbs25.inc
.include fixture.inc

xdut inp inn outp outn vlp vln vcc 0 vref t5 t4 t3 t2 t1 t0 pol rouvane

* 200 mVppd into the matched input, common mode vdd - 0.4 V
bsourcep sourcep 0 v = vdd - 0.4 + 0.1*v(data)
bsourcen sourcen 0 v = vdd - 0.4 - 0.1*v(data)

.control
set num_threads=1
tran 2p 8.6n 0 10p
let supplied = -(v(vccsupply)*i(vcc) + v(vlpsupply)*i(vlp) + v(vlnsupply)*i(vln) + v(vref)*i(vref) + v(pol)*i(vpol) + v(t5)*i(vt5) + v(t4)*i(vt4) + v(t3)*i(vt3) + v(t2)*i(vt2) + v(t1)*i(vt1) + v(t0)*i(vt0))
* one whole PRBS7 period after the held bits
meas tran power_w avg supplied from=3.5n to=8.58n
let power_mw = 1000*power_w
let energy_pj_bit = 1e12*power_w/25e9
print power_mw energy_pj_bit
rusage time
.endc
.end
