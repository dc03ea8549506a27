Supply decoupling, capacitance between the load rails behind the package
.include package.inc

* The cathode rail sits 0.5 V above the anode rail, as pol = 0 in the driver.
.param vload=2.7 difference=0.5

xdut vlpcell vln vcc 0 decoupling
vsense vlp vlpcell 0

* supplies, each behind its package pin
vvcc vccsupply 0 {vdd}
vvlp vlpsupply 0 {vload + difference}
vvln vlnsupply 0 {vload}

* 1 V across the rails; its DC part equals the rails' difference, so it draws no DC current
vdrive vlp vln dc {difference} ac 1

.control
set num_threads=1
ac lin 1 10meg 10meg
* the cell's own admittance, from the current into its vlp port
let admittance = i(vsense)/(v(vlp) - v(vln))
let capacitance_pf = 1e12*imag(admittance)/(2*pi*real(frequency))
print capacitance_pf
rusage time
.endc
.end
