Predriver small-signal bandwidth, from the input buffer's loads into the output stage
.include ../ip/predriver.sp
.include ../ip/outstage.sp

xdut inp inn basep basen vcc 0 nbias servo predriver
vvcc vcc 0 {vdd}

* input buffer output: its rsil loads, and its pair collectors as signal currents
xbufloadp vcc inp 0 rsil w=3u l=30u
xbufloadn vcc inn 0 rsil w=3u l=30u
isignalp inp 0 dc 3.9m ac 1m 180
isignaln inn 0 dc 3.9m ac 1m

* nbias from a copy of the bias master, held at 0.5 V over its rsil (1 mA at tt)
xmaster vcc nbias mastersrc 0 sg13_hv_nmos w=40u l=0.5u ng=4
xmasterr mastersrc 0 0 rsil w=2u l=143u
emaster nbias 0 vol='max(0, min(2.5, 100*(0.5 - v(mastersrc))))'

* servo from a diode-connected copy fed with 0.5 mA; each level sink has
* three times its width and rsil width, so it carries 1.5 mA at every corner
iservo vcc servo 0.5m
xservo servo servo servosrc 0 sg13_hv_nmos w=40u l=0.5u ng=4
xservor servosrc 0 0 rsil w=2u l=143u

* next stage: the whole output stage, cascodes on bench rails, keep-alive sinks
xoutstage corep coren vloadp vloadn basep basen casb casb casp casn tail 0 outstage
vloadp vloadp 0 {vload}
vloadn vloadn 0 {vload}
vcasb casb 0 {vload - 0.75}
ikeepp casp 0 0.4m
ikeepn casn 0 0.4m

.control
set num_threads=1
op
let servo_v = v(servo)
let tail_v = v(tail)
let base_v = (v(basep) + v(basen))/2
print servo_v tail_v base_v

ac dec 50 100meg 200g
let gain = mag(v(basep) - v(basen))
meas ac gain_low find gain at=100meg
let relative = gain/gain_low
meas ac bw_hz when relative=0.70711 fall=1
meas ac peak max relative
let bw_ghz = bw_hz/1e9
let peak_db = 20*log10(peak)
print bw_ghz peak_db
rusage time
.endc
.end
