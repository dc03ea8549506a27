Rouvane differential input return loss with the pad model, biased, to 12.5 GHz
.include ../ip/rouvane.sp
.include modulator.sp
.include pad.sp
.include fixture.inc

xdut inp inn outp outn vlp vln vcc 0 vref t5 t4 t3 t2 t1 t0 pol rouvane

* balanced 50 ohm source, 1 V differential EMF
vsourcep sourcep 0 dc {vdd - 0.4} ac 0.5
vsourcen sourcen 0 dc {vdd - 0.4} ac 0.5 180

.control
set num_threads=1
ac dec 50 50meg 12.5g
* with a 1 V EMF behind 100 ohm, Sdd11 = 2 Vd - 1
let sdd11 = 2*(v(inp) - v(inn)) - 1
let loss_db = -20*log10(mag(sdd11))
meas ac return_loss_db min loss_db from=50meg to=12.5g
rusage time
.endc
.end
