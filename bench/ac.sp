Rouvane small-signal bandwidth, tail current and cascode bias resistance, both polarities
.include ../ip/rouvane.sp
.include modulator.sp
.include pad.sp
.include fixture.inc

xdut inp inn outp outn vlp vln vcc 0 vref t5 t4 t3 t2 t1 t0 pol rouvane series={series}

* 50 ohm source, 1 V differential, balanced unless held
.param held=0
vsourcep sourcep 0 dc {vdd - 0.4 + 0.1*held} ac 0.5
vsourcen sourcen 0 dc {vdd - 0.4 - 0.1*held} ac 0.5 180

* test currents into the cascode bases, off in the bandwidth run
iprobep 0 xdut.casbp dc 0 ac 0
iproben 0 xdut.casbn dc 0 ac 0

.control
set num_threads=1
foreach polarity 0 1
  alterparam polarity=$polarity
  rusage time
  reset

  * bandwidth
  ac dec 50 100meg 60g
  let gain = mag(v(modulatorp) - v(modulatorn))
  meas ac gain_low find gain at=100meg
  let relative = gain/gain_low
  meas ac bw_hz when relative=0.70711 fall=1
  let bw_ghz = bw_hz/1e9
  meas ac gain_peak max gain
  let peaking_db = 20*log10(gain_peak/gain_low)
  print bw_ghz peaking_db

  * tail node against 0.7 vref, with the input held as under data
  * The tail is one rsil, so its current over 0.7 vref over that rsil is this voltage ratio.
  alterparam held=1
  rusage time
  reset
  op
  let tail_v = v(xdut.tail)
  let tail_ma = 1000*(@q.xdut.xoutstage.xswp.qnpn13g2[ic] + @q.xdut.xoutstage.xswp.qnpn13g2[ib] + @q.xdut.xoutstage.xswn.qnpn13g2[ic] + @q.xdut.xoutstage.xswn.qnpn13g2[ib])
  let tail_ratio = tail_v/(0.7*v(vref))
  print tail_v tail_ma tail_ratio

  * cascode bias DC output resistance
  alter @vsourcep[acmag] = 0
  alter @vsourcen[acmag] = 0
  alter @iprobep[acmag] = 1
  alter @iproben[acmag] = 1
  ac lin 1 1k 1k
  let casbias_p_ohm = mag(v(xdut.casbp))
  let casbias_n_ohm = mag(v(xdut.casbn))
  print casbias_p_ohm casbias_n_ohm
  alterparam held=0
end
rusage time
.endc
.end
