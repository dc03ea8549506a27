.. Written by python3 -m model.record from the runs in build/model; do not edit.

Model against transistors, 25 Gb/s PRBS7
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Model swing (Vppd)
     - Model eye (V)
     - Transistor swing (Vppd)
     - Transistor eye (V)
     - Eye error (%)
     - Bandwidth (GHz)
     - Bias error (mV)
   * - tt
     - 1.824
     - 1.680
     - 1.884
     - 1.633
     - 2.9
     - 24.61
     - 1.0
   * - slow
     - 1.660
     - 1.639
     - 1.672
     - 1.643
     - 0.3
     - 19.97
     - 20.0
   * - fast
     - 1.938
     - 1.691
     - 1.976
     - 1.633
     - 3.6
     - 26.72
     - 12.0
   * - cold
     - 1.827
     - 1.684
     - 1.870
     - 1.659
     - 1.5
     - 23.27
     - 14.9

Long records, noise from .noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Pattern
     - Bits
     - Swing (Vppd)
     - Eye height (V)
     - Noise (mV rms)
     - Eye at BER 1e-12 (V)
     - Over swing
   * - tt
     - PRBS15
     - 1000000
     - 1.822
     - 1.665
     - 0.571
     - 1.657
     - 0.909
   * - tt
     - PRBS31
     - 1000000
     - 1.822
     - 1.665
     - 0.571
     - 1.657
     - 0.909
   * - slow
     - PRBS15
     - 1000000
     - 1.659
     - 1.634
     - 0.664
     - 1.625
     - 0.979
   * - slow
     - PRBS31
     - 1000000
     - 1.659
     - 1.632
     - 0.664
     - 1.623
     - 0.978
   * - fast
     - PRBS15
     - 1000000
     - 1.935
     - 1.671
     - 0.515
     - 1.664
     - 0.860
   * - fast
     - PRBS31
     - 1000000
     - 1.934
     - 1.671
     - 0.515
     - 1.663
     - 0.860
   * - cold
     - PRBS15
     - 1000000
     - 1.825
     - 1.676
     - 0.564
     - 1.668
     - 0.914
   * - cold
     - PRBS31
     - 1000000
     - 1.825
     - 1.674
     - 0.564
     - 1.666
     - 0.913

Photocurrent, 20,000 bits of PRBS15
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Photocurrent at 0.4 V (mA)
     - Swing (Vppd)
     - Swing loss (%)
     - Eye height (V)
   * - tt
     - 0.0
     - 1.972
     - 0.0
     - 1.786
   * - tt
     - 0.5
     - 1.934
     - 1.9
     - 1.756
   * - tt
     - 1.0
     - 1.896
     - 3.8
     - 1.726
   * - tt
     - 1.5
     - 1.859
     - 5.7
     - 1.695
   * - tt
     - 2.0
     - 1.822
     - 7.6
     - 1.665
   * - tt
     - 2.5
     - 1.785
     - 9.4
     - 1.635
   * - tt
     - 3.0
     - 1.750
     - 11.3
     - 1.606
   * - slow
     - 0.0
     - 1.808
     - 0.0
     - 1.776
   * - slow
     - 0.5
     - 1.771
     - 2.1
     - 1.742
   * - slow
     - 1.0
     - 1.734
     - 4.1
     - 1.706
   * - slow
     - 1.5
     - 1.696
     - 6.2
     - 1.670
   * - slow
     - 2.0
     - 1.659
     - 8.2
     - 1.634
   * - slow
     - 2.5
     - 1.623
     - 10.2
     - 1.599
   * - slow
     - 3.0
     - 1.589
     - 12.1
     - 1.565

Bias against the rail difference, code found for 0.4 V at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail difference (V)
     - Bias (V)
   * - tt
     - 0.2
     - 0.207
   * - tt
     - 0.3
     - 0.304
   * - tt
     - 0.4
     - 0.401
   * - tt
     - 0.5
     - 0.498
   * - tt
     - 0.6
     - 0.595
   * - tt
     - 0.7
     - 0.691
   * - slow
     - 0.2
     - 0.189
   * - slow
     - 0.3
     - 0.285
   * - slow
     - 0.4
     - 0.381
   * - slow
     - 0.5
     - 0.477
   * - slow
     - 0.6
     - 0.572
   * - slow
     - 0.7
     - 0.668
   * - fast
     - 0.2
     - 0.217
   * - fast
     - 0.3
     - 0.314
   * - fast
     - 0.4
     - 0.412
   * - fast
     - 0.5
     - 0.509
   * - fast
     - 0.6
     - 0.607
   * - fast
     - 0.7
     - 0.704

Trim code for each target at tt, and the bias it leaves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Target (V)
     - Code
     - tt (V)
     - slow (V)
     - fast (V)
     - cold (V)
   * - +-0.3
     - 46
     - 0.301
     - 0.282
     - 0.311
     - 0.286
   * - +-0.4
     - 47
     - 0.401
     - 0.381
     - 0.412
     - 0.386
   * - +-0.5
     - 48
     - 0.501
     - 0.480
     - 0.512
     - 0.485

Reference voltage, tt
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - vref (V)
     - Swing (Vppd)
     - Eye height (V)
     - Bandwidth (GHz)
   * - 0.45
     - 1.633
     - 1.491
     - 24.53
   * - 0.50
     - 1.822
     - 1.665
     - 24.61
   * - 0.55
     - 2.025
     - 1.852
     - 24.64

Supply vcc at the cold corner (0 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - vcc (V)
     - Model swing (Vppd)
     - Model eye (V)
     - Transistor swing (Vppd)
     - Transistor eye (V)
     - Eye error (%)
   * - 2.300
     - 1.759
     - 1.598
     - 1.792
     - 1.582
     - 1.0
   * - 2.350
     - 1.825
     - 1.683
     - 1.869
     - 1.658
     - 1.5
   * - 2.400
     - 1.827
     - 1.685
     - 1.871
     - 1.659
     - 1.5
   * - 2.450
     - 1.828
     - 1.686
     - 1.872
     - 1.660
     - 1.6
