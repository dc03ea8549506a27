* Package: each supply pin fed from its source through a bump and trace
lpackagevcc vccsupply vccpackage 0.5n
rpackagevcc vccpackage vcc 0.1
lpackagevlp vlpsupply vlppackage 0.5n
rpackagevlp vlppackage vlp 0.1
lpackagevln vlnsupply vlnpackage 0.5n
rpackagevln vlnpackage vln 0.1

* Capacitance across the load rail pins, zero in the sign-off. The package
* record run sets it to find what a package must add for 50 mV of ripple.
.param package_cap=0
cpackage vlp vln {package_cap}
