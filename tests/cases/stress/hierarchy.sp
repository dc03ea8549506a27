* Small hierarchy for the Vce probe walk
.subckt rouvane outp vcc gnd
xoutstage outp mid gnd outstage
xpredriver vcc gnd predriver
.ends rouvane

.subckt outstage out collector gnd
xcasp out bias collector gnd npn13G2 Nx=10
xswp collector base tail gnd npn13G2 Nx=10
xtail tail gnd gnd rsil w=40u l=83u
.ends outstage

.subckt predriver vcc gnd
xfollower vcc
+ base gnd gnd npn13G2 Nx=4   $ continued line
.ends predriver
