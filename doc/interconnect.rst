.. Written by bench/interconnect.py from build/interconnect; do not edit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Interconnect (pH)
     - Series coil (pH)
     - swing (Vppd)
     - eye
     - eye_margin
     - bandwidth (GHz)
     - peaking (dB)
     - function (bits)
     - vce_cascode (V)
     - vce_other (V)
     - Every row holds
   * - fast
     - 0
     - 225
     - 1.887
     - 0.8698
     - 0.8698
     - 30.81
     - 2.836
     - 0
     - 1.541
     - 1.447
     - yes
   * - fast
     - 100
     - 225
     - 1.972
     - 0.8511
     - 0.8511
     - 32.12
     - 3.669 (missed)
     - 0
     - 1.559
     - 1.446
     - no
   * - fast
     - 100
     - 125
     - 1.797
     - 0.9109
     - 0.9109
     - 36.93
     - 2.549
     - 0
     - 1.532
     - 1.447
     - yes
   * - fast
     - 200
     - 225
     - 1.987
     - 0.8505
     - 0.8505
     - 33.18
     - 4.53 (missed)
     - 0
     - 1.585
     - 1.447
     - no
   * - fast
     - 200
     - 25
     - 1.819
     - 0.8814
     - 0.8814
     - 42.29
     - 2.376
     - 0
     - 1.56
     - 1.447
     - yes
   * - fast
     - 300
     - 225
     - 1.982
     - 0.8067
     - 0.8067 (missed)
     - 33.7
     - 5.303 (missed)
     - 0
     - 1.611
     - 1.447
     - no
   * - fast
     - 300
     - 25
     - 2.012
     - 0.8487
     - 0.8487 (missed)
     - 37.26
     - 4.766 (missed)
     - 0
     - 1.567
     - 1.447
     - no
   * - slow
     - 0
     - 225
     - 1.619
     - 0.9142
     - 0.9142
     - 18.88
     - 1.991
     - 0
     - 1.436
     - 1.337
     - yes
   * - slow
     - 100
     - 225
     - 1.664
     - 0.9188
     - 0.9188
     - 20.87
     - 2.116
     - 0
     - 1.436
     - 1.337
     - yes
   * - slow
     - 100
     - 125
     - 1.625
     - 0.9317
     - 0.9317
     - 18.91
     - 1.931
     - 0
     - 1.437
     - 1.337
     - yes
   * - slow
     - 200
     - 225
     - 1.736
     - 0.9561
     - 0.9561
     - 23.57
     - 2.257
     - 0
     - 1.445
     - 1.337
     - yes
   * - slow
     - 200
     - 25
     - 1.603
     - 0.9105
     - 0.9105
     - 19.04
     - 1.874
     - 0
     - 1.45
     - 1.337
     - yes
   * - slow
     - 300
     - 225
     - 1.849
     - 0.9232
     - 0.9232
     - 25.78
     - 2.417
     - 0
     - 1.478
     - 1.337
     - yes
   * - slow
     - 300
     - 25
     - 1.757
     - 0.9171
     - 0.9171
     - 29.45
     - 1.993
     - 0
     - 1.456
     - 1.337
     - yes
