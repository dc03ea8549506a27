Bias amplifier open-loop gain into the reference loop's master
.include ../ip/bias.sp

vvcc vcc 0 {vdd}
vvref vref 0 0.5

* The bias cell holds the master, its rsil and the nbias decoupling gates.
* The sinks elsewhere on nbias add only gate capacitance, nothing at DC.
* A 1 GH coil closes the loop at DC, so the output sits where the reference
* loop holds it, and a 1 F cap injects the test signal at the feedback input.
xbias vcc 0 vref nbias refsense servoref bias
xdut vref feedback nbias vcc 0 biasamp
lbreak refsense feedback 1g
cinject inject feedback 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
op
let nbias_v = v(nbias)
let error_uv = 1e6*(v(refsense) - v(vref))
print nbias_v error_uv

ac lin 1 1 1
let gain_db = db(v(nbias)/v(feedback))
print gain_db
rusage time
.endc
.end
