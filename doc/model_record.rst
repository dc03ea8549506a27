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
     - 1.838
     - 1.729
     - 1.868
     - 1.697
     - 1.9
     - 26.81
     - 1.1
   * - slow
     - 1.682
     - 1.565
     - 1.662
     - 1.524
     - 2.7
     - 19.06
     - 20.5
   * - fast
     - 1.952
     - 1.764
     - 1.991
     - 1.695
     - 4.1
     - 31.12
     - 12.9
   * - cold
     - 1.857
     - 1.750
     - 1.859
     - 1.751
     - 0.1
     - 24.31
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
     - 1.830
     - 1.702
     - 0.618
     - 1.693
     - 0.925
   * - tt
     - PRBS31
     - 1000000
     - 1.830
     - 1.680
     - 0.618
     - 1.671
     - 0.913
   * - slow
     - PRBS15
     - 1000000
     - 1.690
     - 1.546
     - 0.692
     - 1.536
     - 0.909
   * - slow
     - PRBS31
     - 1000000
     - 1.690
     - 1.534
     - 0.692
     - 1.525
     - 0.902
   * - fast
     - PRBS15
     - 1000000
     - 1.948
     - 1.715
     - 0.552
     - 1.707
     - 0.876
   * - fast
     - PRBS31
     - 1000000
     - 1.948
     - 1.689
     - 0.552
     - 1.681
     - 0.863
   * - cold
     - PRBS15
     - 1000000
     - 1.855
     - 1.732
     - 0.592
     - 1.723
     - 0.929
   * - cold
     - PRBS31
     - 1000000
     - 1.855
     - 1.712
     - 0.592
     - 1.704
     - 0.919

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
     - 1.959
     - 0.0
     - 1.816
   * - tt
     - 0.5
     - 1.927
     - 1.6
     - 1.787
   * - tt
     - 1.0
     - 1.894
     - 3.3
     - 1.759
   * - tt
     - 1.5
     - 1.862
     - 4.9
     - 1.731
   * - tt
     - 2.0
     - 1.831
     - 6.6
     - 1.704
   * - tt
     - 2.5
     - 1.799
     - 8.2
     - 1.676
   * - tt
     - 3.0
     - 1.768
     - 9.7
     - 1.649
   * - slow
     - 0.0
     - 1.832
     - 0.0
     - 1.663
   * - slow
     - 0.5
     - 1.796
     - 1.9
     - 1.634
   * - slow
     - 1.0
     - 1.761
     - 3.9
     - 1.605
   * - slow
     - 1.5
     - 1.725
     - 5.8
     - 1.576
   * - slow
     - 2.0
     - 1.690
     - 7.7
     - 1.547
   * - slow
     - 2.5
     - 1.656
     - 9.6
     - 1.518
   * - slow
     - 3.0
     - 1.623
     - 11.4
     - 1.491

Bias against the rail difference, code found for 0.4 V at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail difference (V)
     - Bias (V)
   * - tt
     - 0.2
     - 0.206
   * - tt
     - 0.3
     - 0.303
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
     - 0.692
   * - slow
     - 0.2
     - 0.187
   * - slow
     - 0.3
     - 0.284
   * - slow
     - 0.4
     - 0.380
   * - slow
     - 0.5
     - 0.476
   * - slow
     - 0.6
     - 0.572
   * - slow
     - 0.7
     - 0.669
   * - fast
     - 0.2
     - 0.216
   * - fast
     - 0.3
     - 0.314
   * - fast
     - 0.4
     - 0.412
   * - fast
     - 0.5
     - 0.510
   * - fast
     - 0.6
     - 0.608
   * - fast
     - 0.7
     - 0.706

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
     - 44
     - 0.300
     - 0.280
     - 0.311
     - 0.285
   * - +-0.4
     - 45
     - 0.401
     - 0.380
     - 0.412
     - 0.385
   * - +-0.5
     - 46
     - 0.501
     - 0.479
     - 0.513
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
     - 1.641
     - 1.527
     - 26.67
   * - 0.50
     - 1.831
     - 1.704
     - 26.81
   * - 0.55
     - 2.055
     - 1.912
     - 26.86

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
     - 1.709
     - 1.613
     - 1.727
     - 1.610
     - 0.2
   * - 2.350
     - 1.853
     - 1.747
     - 1.856
     - 1.749
     - 0.1
   * - 2.400
     - 1.858
     - 1.750
     - 1.860
     - 1.752
     - 0.1
   * - 2.450
     - 1.858
     - 1.750
     - 1.862
     - 1.752
     - 0.1
