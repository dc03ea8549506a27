Cascode base bias alone: DC output resistance and base level, loaded by its cascode
.include ../ip/casbias.sp

xdut rail casb nbias 0 casbias
vrail rail 0 {vload + 0.5}
vvcc vcc 0 {vdd}

* nbias from a copy of the bias master, held at 0.5 V over its rsil (1 mA at tt)
xmaster vcc nbias mastersrc 0 sg13_hv_nmos w=40u l=0.5u ng=4
xmasterr mastersrc 0 0 rsil w=2u l=143u
emaster nbias 0 vol='max(0, min(2.5, 100*(0.5 - v(mastersrc))))'

* next stage: an output-stage cascode with half the tail current, on its rsil load
xcascode collector casb emitter 0 npn13G2 Nx=10
xcollector rail collector 0 rsil w=16u l=73.6u
iemitter emitter 0 15m

* test current into the base node
iprobe 0 casb dc 0 ac 1

.control
set num_threads=1
op
let base_drop_v = v(rail) - v(casb)
let nbias_v = v(nbias)
let source_v = v(xdut.source)
print base_drop_v nbias_v source_v
ac lin 1 1k 1k
let resistance_ohm = mag(v(casb))
print resistance_ohm
rusage time
.endc
.end
