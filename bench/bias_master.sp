Bias master current against vref over its rsil, in the reference loop
.include ../ip/biasamp.sp

* The master alone draws from vmaster, the amplifier from vcc.
vvcc vcc 0 {vdd}
vmaster vccmaster 0 {vdd}
vvref vref 0 0.5
xdut vccmaster 0 vref nbias refsense servoref bias
xamp vref refsense nbias vcc 0 biasamp

* nbias gates of the sinks that it feeds, on a supply of their own
* About 2.8 mm of hv NMOS at 0.5 um hang on nbias in the driver.
vsinks sinks 0 {vdd}
xsinks sinks nbias sinksource 0 sg13_hv_nmos w=2800u l=0.5u ng=280
rsinks sinksource 0 7

* A copy of the master's rsil gives the resistance that vref sees
xcopy copy 0 0 rsil w=2u l=143u
itest 0 copy 1m

.control
set num_threads=1
op
let master_ma = -1000*i(vmaster)
let rsil_ohm = v(copy)/1m
let master_ratio = -i(vmaster)*rsil_ohm/v(vref)
let servoref_ratio = v(servoref)/v(vref)
let nbias_v = v(nbias)
print master_ma rsil_ohm master_ratio servoref_ratio nbias_v
rusage time
.endc
.end
