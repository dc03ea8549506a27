.. Written by doc/characteristics.py from build/signoff/rouvane/spec/values.csv; do not edit.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 8 14 8 16

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Worst at
     - From
   * - PRBS7 at 25 Gb/s decided without error, typical corner
     - 0
     - 0
     - 0
     - bits
     - at most 0
     - tt
     - extracted core
   * - PRBS7 at 25 Gb/s decided without error
     - 0
     - 0
     - 0
     - bits
     - at most 0
     - tt
     - extracted core
   * - Differential swing at 25 Gb/s PRBS7
     - 1.645
     - 1.846
     - 2.037
     - Vppd
     - at least 1.5
     - slow
     - extracted core
   * - Vertical eye opening over swing at 25 Gb/s PRBS7
     - 0.8997
     - 0.9415
     - 0.9628
     - 
     - at least 0.7
     - fast
     - extracted core
   * - Largest collector-emitter voltage of a cascode npn13G2
     - 1.432
     - 1.489
     - 1.535
     - V
     - at most 2
     - fast
     - extracted core
   * - Largest collector-emitter voltage of any other npn13G2
     - 1.33
     - 1.416
     - 1.416
     - V
     - at most 1.6
     - tt
     - extracted core
   * - Small-signal bandwidth, input to modulator
     - 18.61
     - -
     - 18.77
     - GHz
     - at least 18
     - slow
     - extracted core
   * - Differential input return loss to 12.5 GHz with the pad model
     - 18.69
     - 21.06
     - 24.06
     - dB
     - at least 10
     - cold
     - extracted core
   * - Bias error over +-0.3 to +-0.5 V after one trim at typical
     - 0.7088
     - 1.549
     - 23.03
     - mV
     - at most 50
     - slow sample 2
     - extracted core
   * - Swing lost to the 1 to 3 mA photocurrent
     - 5.783
     - 6.135
     - 7.409
     - %
     - at most 15
     - slow
     - extracted core
   * - Power from all supplies at 25 Gb/s PRBS7
     - 223.4
     - 223.4
     - 223.4
     - mW
     - at most 250
     - tt
     - extracted core
   * - Worst phase margin of the bias feedback loops
     - 54.12
     - 57.73
     - 87.89
     - deg
     - at least 45
     - fast
     - extracted core
   * - Power-up to every bias current within 2% of final
     - 1.221
     - 1.355
     - 3.322
     - us
     - at most 5
     - cold
     - extracted core
   * - Model eye height against the transistors, 25 Gb/s PRBS7
     - 3.244
     - 4
     - 5.923
     - %
     - at most 10
     - fast
     - model against extracted core
   * - Vertical eye opening over swing at 32 Gb/s PRBS7 (stretch)
     - 0.8363
     - 0.946
     - 0.9611
     - 
     - at least 0.5
     - fast
     - extracted core
   * - Energy per bit at 25 Gb/s (stretch)
     - 8.938
     - 8.938
     - 8.938
     - pJ/bit
     - at most 4
     - tt
     - extracted core
   * - Smallest step of the trim DAC over its mean step, every code, both polarities
     - 0.9172
     - 0.9172
     - 0.9547
     - 
     - at least 0.5
     - tt sample 4
     - extracted core
   * - Largest step of the trim DAC over its mean step, every code, both polarities
     - 1.029
     - 1.072
     - 1.072
     - 
     - at most 1.5
     - tt sample 4
     - extracted core
   * - Largest cascode collector-emitter voltage during power-up, three supply orders
     - 1.342
     - 1.757
     - 1.828
     - V
     - at most 2
     - fast
     - extracted core
   * - Largest collector-emitter voltage of any other npn13G2 during power-up, three supply orders
     - 1.299
     - 1.412
     - 1.451
     - V
     - at most 1.6
     - fast
     - extracted core
   * - Largest gain from the source to the modulator over its 100 MHz value
     - 1.665
     - 1.994
     - 2.836
     - dB
     - at most 3.5
     - fast
     - extracted core
   * - Highest voltage on any gate-oxide decoupling bank (rails, vcc, cascode bases, nbias) under 25 Gb/s PRBS7
     - 3.118
     - 3.226
     - 3.233
     - V
     - at most 3.3
     - fast
     - extracted core
   * - Highest voltage on any gate-oxide decoupling bank during power-up, three supply orders
     - 3.1
     - 3.2
     - 3.2
     - V
     - at most 3.3
     - tt
     - extracted core
   * - Peak-to-peak ripple of vlp - vln at the pins over the last PRBS7 period, behind the package
     - 52.52
     - 73.1
     - 93.68
     - mV
     - at most 50
     - fast
     - extracted core
   * - Vertical eye opening over swing at 25 Gb/s PRBS7 behind the package, the margin that a four-level eye needs
     - 0.8997
     - 0.9415
     - 0.9628
     - 
     - at least 0.85
     - fast
     - extracted core
   * - Midpoint under 25 Gb/s PRBS7 less the midpoint of the held levels, both polarities
     - 6.871
     - 14.56
     - 17.78
     - mV
     - at most 20
     - fast
     - extracted core
   * - Largest cascode collector-emitter voltage, trim codes 0 and 63, both polarities, input held
     - 1.315
     - 1.521
     - 1.557
     - V
     - at most 2
     - cold
     - extracted core
   * - Largest collector-emitter voltage of any other npn13G2, trim codes 0 and 63, both polarities, input held
     - 1.267
     - 1.345
     - 1.398
     - V
     - at most 1.6
     - slow
     - extracted core
   * - Output tail current over 0.7 vref across the tail rsil, input held
     - 0.9999
     - 0.9999
     - 0.9999
     - 
     - at least 0.98, at most 1.02
     - cold
     - extracted core
   * - DC output resistance of the outp-side cascode bias
     - 170.6
     - 216.6
     - 291.2
     - ohm
     - at most 300
     - slow
     - extracted core
   * - DC output resistance of the outn-side cascode bias
     - 169.5
     - 215.4
     - 288.9
     - ohm
     - at most 300
     - slow
     - extracted core
   * - Differential swing of the model's 25 Gb/s PRBS7 eye, parameters from the block runs at the corner
     - 1.746
     - 1.908
     - 2.047
     - Vppd
     - at least 1.5
     - slow
     - model
