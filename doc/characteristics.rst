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
     - 1.632
     - 1.827
     - 2.007
     - Vppd
     - at least 1.5
     - slow
     - extracted core
   * - Vertical eye opening over swing at 25 Gb/s PRBS7
     - 0.8284
     - 0.868
     - 0.9843
     - 
     - at least 0.7
     - fast
     - extracted core
   * - Largest collector-emitter voltage of a cascode npn13G2
     - 1.432
     - 1.511
     - 1.551
     - V
     - at most 2
     - fast
     - extracted core
   * - Largest collector-emitter voltage of any other npn13G2
     - 1.326
     - 1.407
     - 1.407
     - V
     - at most 1.6
     - tt
     - extracted core
   * - Small-signal bandwidth, input to modulator
     - 19.82
     - -
     - 19.98
     - GHz
     - at least 18
     - slow
     - extracted core
   * - Differential input return loss to 12.5 GHz with the pad model
     - 18.7
     - 21.21
     - 24.06
     - dB
     - at least 10
     - cold
     - extracted core
   * - Bias error over +-0.3 to +-0.5 V after one trim at typical
     - 1.032
     - 1.624
     - 21.93
     - mV
     - at most 50
     - slow sample 1
     - extracted core
   * - Swing lost to the 1 to 3 mA photocurrent
     - 6.113
     - 7.559
     - 8.344
     - %
     - at most 15
     - slow
     - extracted core
   * - Power from all supplies at 25 Gb/s PRBS7
     - 220.8
     - 220.8
     - 220.8
     - mW
     - at most 250
     - tt
     - extracted core
   * - Worst phase margin of the bias feedback loops
     - 78.28
     - 79.31
     - 89.06
     - deg
     - at least 45
     - fast
     - extracted core
   * - Power-up to every bias current within 2% of final
     - 1.492
     - 1.641
     - 3.527
     - us
     - at most 5
     - cold
     - extracted core
   * - Model eye height against the transistors, 25 Gb/s PRBS7
     - 0.2835
     - 2.879
     - 3.553
     - %
     - at most 10
     - fast
     - model against extracted core
   * - Vertical eye opening over swing at 32 Gb/s PRBS7 (stretch)
     - 0.9302
     - 0.9597
     - 0.9617
     - 
     - at least 0.5
     - fast
     - extracted core
   * - Energy per bit at 25 Gb/s (stretch)
     - 8.832
     - 8.832
     - 8.832
     - pJ/bit
     - at most 4
     - tt
     - extracted core
   * - Largest cascode collector-emitter voltage during power-up, three supply orders
     - 1.318
     - 1.784
     - 1.858
     - V
     - at most 2
     - fast
     - extracted core
   * - Largest collector-emitter voltage of any other npn13G2 during power-up, three supply orders
     - 1.287
     - 1.372
     - 1.419
     - V
     - at most 1.6
     - slow
     - extracted core
   * - Largest gain from the source to the modulator over its 100 MHz value
     - 1.351
     - 1.938
     - 3.147
     - dB
     - at most 3.5
     - fast
     - extracted core
   * - Midpoint under 25 Gb/s PRBS7 less the midpoint of the held levels, both polarities
     - 5.735
     - 13.27
     - 16.18
     - mV
     - at most 20
     - fast
     - extracted core
   * - Largest cascode collector-emitter voltage, trim codes 0 and 63, both polarities, input held
     - 1.33
     - 1.538
     - 1.576
     - V
     - at most 2
     - cold
     - extracted core
   * - Largest collector-emitter voltage of any other npn13G2, trim codes 0 and 63, both polarities, input held
     - 1.279
     - 1.328
     - 1.385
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
     - 170.4
     - 216.3
     - 290.9
     - ohm
     - at most 300
     - slow
     - extracted core
   * - DC output resistance of the outn-side cascode bias
     - 169.8
     - 215.4
     - 289.1
     - ohm
     - at most 300
     - slow
     - extracted core
   * - Smallest step of the trim DAC over its mean step, every code, both polarities
     - 0.9384
     - 0.9384
     - 0.9677
     - 
     - at least 0.5
     - tt sample 3
     - extracted core
   * - Largest step of the trim DAC over its mean step, every code, both polarities
     - 1.02
     - 1.053
     - 1.053
     - 
     - at most 1.5
     - tt sample 4
     - extracted core
   * - Differential swing of the model's 25 Gb/s PRBS7 eye, parameters from the block runs at the corner
     - 1.66
     - 1.824
     - 1.938
     - Vppd
     - at least 1.5
     - slow
     - model
