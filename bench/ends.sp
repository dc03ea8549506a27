Rouvane Vce with the static pins at their ends, both load rails at 3.2 V, input held
.include ../ip/rouvane.sp
.include modulator.sp
.include pad.sp
.include vce.inc
.include fixture.inc

xdut inp inn outp outn vlp vln vcc 0 vref t5 t4 t3 t2 t1 t0 pol rouvane

.param held=1
vsourcep sourcep 0 {vdd - 0.4 + 0.1*held}
vsourcen sourcen 0 {vdd - 0.4 - 0.1*held}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
alterparam vload=3.2
alterparam difference=0
foreach polarity 0 1
  foreach code 0 63
    alterparam polarity=$polarity
    alterparam code=$code

    * each held level from its own operating point
    alterparam held=1
    rusage time
    reset
    tran 10p 0.5n 0 10p
    wrdata ends_pol{$polarity}_code{$code}_high all
    alterparam held=-1
    rusage time
    reset
    tran 10p 0.5n 0 10p
    wrdata ends_pol{$polarity}_code{$code}_low all
  end
end
rusage time
.endc
.end
