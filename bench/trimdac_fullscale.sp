Trim DAC full scale over 63 master currents, into the cascode emitters
.include ../ip/trimdac.sp

xdut casp casn pol t5 t4 t3 t2 t1 t0 tbias trimsense trimref nbias vref vcc 0 trimdac
vvcc vcc 0 {vdd}
vref vref 0 0.5
.param polarity=0
vpol pol 0 {vdd*polarity}

* The trim pins come from one code line, swept over codes 0 and 63.
vcode codeline 0 0
bt5 t5 0 v = {vdd}*(floor(v(codeline)/32 + 1e-3) - 2*floor(v(codeline)/64 + 1e-3))
bt4 t4 0 v = {vdd}*(floor(v(codeline)/16 + 1e-3) - 2*floor(v(codeline)/32 + 1e-3))
bt3 t3 0 v = {vdd}*(floor(v(codeline)/8 + 1e-3) - 2*floor(v(codeline)/16 + 1e-3))
bt2 t2 0 v = {vdd}*(floor(v(codeline)/4 + 1e-3) - 2*floor(v(codeline)/8 + 1e-3))
bt1 t1 0 v = {vdd}*(floor(v(codeline)/2 + 1e-3) - 2*floor(v(codeline)/4 + 1e-3))
bt0 t0 0 v = {vdd}*(floor(v(codeline) + 1e-3) - 2*floor(v(codeline)/2 + 1e-3))

* trim amplifier as an ideal servo on trimsense; enable = 0 turns the master
* and every unit off, which leaves the master's share of the vcc current
venable enable 0 1
btbias tbias 0 v = v(enable)*1000*(v(trimref) - v(trimsense))
.nodeset v(tbias)=1.1 v(trimsense)=0.25

* nbias from a copy of the bias master, held at 0.5 V over its rsil, on its own supply
vbiassupply biassupply 0 {vdd}
xbiasmaster biassupply nbias biassource 0 sg13_hv_nmos w=40u l=0.5u ng=4
xbiasres biassource 0 0 rsil w=2u l=143u
ebiasmaster nbias 0 vol='max(0, min(2.5, 100*(0.5 - v(biassource))))'

* next stage: the two cascodes with bases 0.75 V under the load rail, each
* emitter also sinking its switch's mean share of the 30 mA tail
vload load 0 {vload}
vcasb casb 0 {vload - 0.75}
xcasp load casb emitterp 0 npn13G2 Nx=10
xcasn load casb emittern 0 npn13G2 Nx=10
iswitchp emitterp 0 15m
iswitchn emittern 0 15m
vsensep emitterp casp 0
vsensen emittern casn 0

.control
set num_threads=1
foreach polarity 0 1
  alterparam polarity=$polarity
  rusage time
  reset
  * points: code 63 and 0 with the master on, then both with it off; the
  * first point has every node driven, which the operating point needs
  dc vcode 63 0 -63 venable 1 0 -1
  let master = i(vvcc)[3] - i(vvcc)[1]
  if $polarity = 0
    let side = i(vsensen)
  else
    let side = i(vsensep)
  end
  let fullscale = side[0] - side[1]
  let master_ua = 1e6*master
  let fullscale_ma = 1e3*fullscale
  let fullscale_ratio = fullscale/(63*master)
  print master_ua fullscale_ma fullscale_ratio
end
rusage time
.endc
.end
