* Lumped peaking coil: inductance, series loss for Q = 10 at 20 GHz, 5 fF to ground at each end
.subckt coil a b gnd l=100p
lcoil a mid {l}
rloss mid b {6.2832*20e9*l/10}
ca a gnd 5f
cb b gnd 5f
.ends coil
