Rouvane power-up with the input held, three supply orders
.include ../ip/rouvane.sp
.include modulator.sp
.include pad.sp
.include vce.inc

* order 0 ramps every supply together in 1 us, 1 brings the load rails 5 us before vcc and vref, 2 the reverse
.param vload=2.7 order=0 code=40
.param rails_at={order == 2 ? 5u : 1n}
.param core_at={order == 1 ? 5u : 1n}

* supplies behind the package, and the reference
vcc vccsupply 0 pwl(0 0 {core_at} 0 {core_at + 1u} {vdd})
vref vref 0 pwl(0 0 {core_at} 0 {core_at + 1u} 0.5)
vlp vlpsupply 0 pwl(0 0 {rails_at} 0 {rails_at + 1u} {vload + 0.5})
vln vlnsupply 0 pwl(0 0 {rails_at} 0 {rails_at + 1u} {vload})
.include package.inc

* static pins follow vcc, trim code 40, pol = 0
bpol pol 0 v = 0
bt5 t5 0 v = v(vcc)
bt4 t4 0 v = 0
bt3 t3 0 v = v(vcc)
bt2 t2 0 v = 0
bt1 t1 0 v = 0
bt0 t0 0 v = 0

* input held high, 50 ohm a side, its common mode following vcc
bsourcep sourcep 0 v = v(vcc)*(1 - 0.4/vdd) + 0.1*v(vcc)/vdd
bsourcen sourcen 0 v = v(vcc)*(1 - 0.4/vdd) - 0.1*v(vcc)/vdd
rsourcep sourcep inp 50
rsourcen sourcen inn 50
xpadinp inp vcc 0 pad
xpadinn inn vcc 0 pad

xdut inp inn outp outn vlp vln vcc 0 vref t5 t4 t3 t2 t1 t0 pol rouvane

xpadoutp outp vlp 0 pad
xpadoutn outn vln 0 pad
vorientation orientation 0 1
vlight light 0 1
xmodulator outp outn orientation light modulator

* bias quantities that must settle
bsettle__vcc settle__vcc 0 v = -i(vcc)
bsettle__vlp settle__vlp 0 v = -i(vlp)
bsettle__vln settle__vln 0 v = -i(vln)
bsettle__tail settle__tail 0 v = v(xdut.tail)
bsettle__master settle__master 0 v = v(xdut.refsense)
bsettle__casbiasp settle__casbiasp 0 v = v(vlp) - v(xdut.casbp)
bsettle__casbiasn settle__casbiasn 0 v = v(vln) - v(xdut.casbn)

* highest voltage on a gate-oxide decoupling bank: the rails, vcc, both cascode bases and nbias
bgateoxide gateoxide 0 v = max(max(max(v(vlp), v(vln)), v(vcc)), max(max(v(xdut.casbp), v(xdut.casbn)), v(xdut.nbias)))
.save v(gateoxide) v(settle__vcc) v(settle__vlp) v(settle__vln) v(settle__tail) v(settle__master) v(settle__casbiasp) v(settle__casbiasn)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach order 0 1 2
  alterparam order=$order
  rusage time
  reset
  tran 1n 12u 0 10n
  meas tran gate_oxide_max_v max v(gateoxide)
  print gate_oxide_max_v
  wrdata startup$order all
end
rusage time
.endc
.end
