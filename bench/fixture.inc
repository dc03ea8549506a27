* Supplies, static pins, input pads, and the modulator behind its output pads.
* The deck brings the driver and the 50 ohm source EMFs on the nets sourcep and sourcen.

* polarity 0 is pol = 0 with the cathode on outp, 1 is pol = vcc with the cathode on outn.
* The anode rail is vload and the cathode rail sits the rail difference above it.
.param vload=2.7 difference=0.5 polarity=0 code=40 photo=1

* supplies behind the package, and the reference
vcc vccsupply 0 {vdd}
vref vref 0 0.5
vlp vlpsupply 0 {vload + difference*(1 - polarity)}
vln vlnsupply 0 {vload + difference*polarity}
.include package.inc

* static pins
vpol pol 0 {vdd*polarity}
vt5 t5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 t0 0 {vdd*(code - 2*floor(code/2))}

* input pads
rsourcep sourcep inp 50
rsourcen sourcen inn 50
xpadinp inp vcc 0 pad
xpadinn inn vcc 0 pad

* modulator behind its pads, each clamped to its own load rail
* The interconnect from each pad to the modulator is zero in the sign-off. The
* interconnect sweep sets it, and passes the retuned series coil to the decks
* that take it.
.param interconnect=0 series=225p
xpadoutp outp vlp 0 pad
xpadoutn outn vln 0 pad
linterconnectp outp modulatorp {interconnect}
linterconnectn outn modulatorn {interconnect}
vorientation orientation 0 {1 - 2*polarity}
vlight light 0 {photo}
xmodulator modulatorp modulatorn orientation light modulator
