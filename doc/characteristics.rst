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
     - 1.619
     - 1.813
     - 2.008
     - Vppd
     - at least 1.5
     - slow
     - extracted core
   * - Vertical eye opening over swing at 25 Gb/s PRBS7
     - 0.8698
     - 0.9168
     - 0.9529
     - 
     - at least 0.7
     - fast
     - extracted core
   * - Largest collector-emitter voltage of a cascode npn13G2
     - 1.431
     - 1.491
     - 1.541
     - V
     - at most 2
     - fast
     - extracted core
   * - Largest collector-emitter voltage of any other npn13G2
     - 1.325
     - 1.424
     - 1.447
     - V
     - at most 1.6
     - fast
     - extracted core
   * - Small-signal bandwidth, input to modulator
     - 18.88
     - -
     - 19.07
     - GHz
     - at least 18
     - slow
     - extracted core
   * - Differential input return loss to 12.5 GHz with the pad model
     - 18.7
     - 21.06
     - 24.06
     - dB
     - at least 10
     - cold
     - extracted core
   * - Bias error over +-0.3 to +-0.5 V after one trim at typical
     - 0.8841
     - 1.712
     - 23.05
     - mV
     - at most 50
     - slow sample 4
     - extracted core
   * - Swing lost to the 1 to 3 mA photocurrent
     - 5.117
     - 5.968
     - 7.519
     - %
     - at most 15
     - slow
     - extracted core
   * - Power from all supplies at 25 Gb/s PRBS7
     - 225.3
     - 225.3
     - 225.3
     - mW
     - at most 250
     - tt
     - extracted core
   * - Worst phase margin of the bias feedback loops
     - 59.07
     - 62.18
     - 88.31
     - deg
     - at least 45
     - fast
     - extracted core
   * - Power-up to every bias current within 2% of final
     - 1.22
     - 1.357
     - 4.003
     - us
     - at most 5
     - cold
     - extracted core
   * - Model eye height against the transistors, 25 Gb/s PRBS7
     - 0.07261
     - 1.89
     - 4.076
     - %
     - at most 10
     - fast
     - model against extracted core
   * - Vertical eye opening over swing at 32 Gb/s PRBS7 (stretch)
     - 0.7961
     - 0.9396
     - 0.9555
     - 
     - at least 0.5
     - fast
     - extracted core
   * - Energy per bit at 25 Gb/s (stretch)
     - 9.013
     - 9.013
     - 9.013
     - pJ/bit
     - at most 4
     - tt
     - extracted core
   * - Largest cascode collector-emitter voltage during power-up, three supply orders
     - 1.349
     - 1.784
     - 1.858
     - V
     - at most 2
     - fast
     - extracted core
   * - Largest collector-emitter voltage of any other npn13G2 during power-up, three supply orders
     - 1.286
     - 1.418
     - 1.45
     - V
     - at most 1.6
     - fast
     - extracted core
   * - Largest gain from the source to the modulator over its 100 MHz value
     - 1.51
     - 1.913
     - 2.836
     - dB
     - at most 3.5
     - fast
     - extracted core
   * - Peak-to-peak ripple of vlp - vln at the pins over the last PRBS7 period, behind the package
     - 49.33
     - 72.03
     - 96.94
     - mV
     - at most 50
     - fast
     - extracted core
   * - Vertical eye opening over swing at 25 Gb/s PRBS7 behind the package, the margin that a four-level eye needs
     - 0.8698
     - 0.9168
     - 0.9529
     - 
     - at least 0.85
     - fast
     - extracted core
   * - Midpoint under 25 Gb/s PRBS7 less the midpoint of the held levels, both polarities
     - 6.603
     - 14.26
     - 17.7
     - mV
     - at most 20
     - fast
     - extracted core
   * - Largest cascode collector-emitter voltage, trim codes 0 and 63, both polarities, input held
     - 1.329
     - 1.538
     - 1.576
     - V
     - at most 2
     - cold
     - extracted core
   * - Largest collector-emitter voltage of any other npn13G2, trim codes 0 and 63, both polarities, input held
     - 1.279
     - 1.327
     - 1.384
     - V
     - at most 1.6
     - slow
     - extracted core
   * - Output tail current over 0.7 vref across the tail rsil, input held
     - 1
     - 1
     - 1
     - 
     - at least 0.98, at most 1.02
     - cold
     - extracted core
   * - DC output resistance of the outp-side cascode bias
     - 170.5
     - 216.4
     - 291
     - ohm
     - at most 300
     - slow
     - extracted core
   * - DC output resistance of the outn-side cascode bias
     - 169.6
     - 215.3
     - 288.8
     - ohm
     - at most 300
     - slow
     - extracted core
   * - Smallest step of the trim DAC over its mean step, every code, both polarities
     - 0.9408
     - 0.9408
     - 0.9678
     - 
     - at least 0.5
     - tt sample 3
     - extracted core
   * - Largest step of the trim DAC over its mean step, every code, both polarities
     - 1.02
     - 1.055
     - 1.055
     - 
     - at most 1.5
     - tt sample 4
     - extracted core
   * - Differential swing of the model's 25 Gb/s PRBS7 eye, parameters from the block runs at the corner
     - 1.682
     - 1.838
     - 1.952
     - Vppd
     - at least 1.5
     - slow
     - model
