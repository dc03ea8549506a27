Input buffer differential return loss, with pads, pad route and the predriver as its load
.include ../ip/predriver.sp
.include pad.sp

xdut inp inn bufp bufn vcc 0 nbias inbuf
vvcc vcc 0 {vdd}

* balanced 50 ohm source, 1 V differential EMF, common mode vcc - 0.4 V
vsourcep sourcep 0 dc {vdd - 0.4} ac 0.5
vsourcen sourcen 0 dc {vdd - 0.4} ac 0.5 180
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* pads clamped to vcc, and the route from each pad to the buffer
xpadinp inp vcc 0 pad
xpadinn inn vcc 0 pad
croutep inp 0 15f
crouten inn 0 15f

* nbias from a copy of the bias master, held at 0.5 V over its rsil
xmaster vcc nbias mastersrc 0 sg13_hv_nmos w=40u l=0.5u ng=4
xmasterr mastersrc 0 0 rsil w=2u l=143u
emaster nbias 0 vol='max(0, min(2.5, 100*(0.5 - v(mastersrc))))'

* servo from a third-density copy, 0.25 V over its rsil gives 1.5 mA in each level sink
xservo vcc servo servosrc 0 sg13_hv_nmos w=40u l=0.5u ng=4
xservor servosrc 0 0 rsil w=2u l=143u
eservo servo 0 vol='max(0, min(2.5, 100*(0.25 - v(servosrc))))'

* next stage
xpredriver bufp bufn basep basen vcc 0 nbias servo predriver

.control
set num_threads=1
op
let emitter_v = (v(xdut.emitp) + v(xdut.emitn))/2
let nbias_v = v(nbias)
print emitter_v nbias_v
ac dec 50 50meg 12.5g
* with a 1 V EMF behind 100 ohm, Sdd11 = 2 Vd - 1
let sdd11 = 2*(v(inp) - v(inn)) - 1
let loss_db = -20*log10(mag(sdd11))
meas ac return_loss_db min loss_db from=50meg to=12.5g
rusage time
.endc
.end
