.. Written by bench/settled.py from build/settled; do not edit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Polarity
     - Period
     - Ends at (ns)
     - Swing (Vppd)
     - Eye ratio
   * - fast
     - 0
     - 1
     - 8.6
     - 2.0491
     - 0.898
   * - fast
     - 0
     - 2
     - 13.7
     - 2.0885
     - 0.899
   * - fast
     - 0
     - 3
     - 18.7
     - 2.1054
     - 0.899
   * - fast
     - 0
     - 4
     - 23.8
     - 2.1199
     - 0.899
   * - fast
     - 0
     - 5
     - 28.9
     - 2.1323
     - 0.899
   * - fast
     - 0
     - 6
     - 34.0
     - 2.1427
     - 0.899
   * - fast
     - 0
     - 7
     - 39.1
     - 2.1515
     - 0.899
   * - fast
     - 0
     - 8
     - 44.1
     - 2.1588
     - 0.899
   * - fast
     - 1
     - 1
     - 8.6
     - 1.9260
     - 0.904
   * - fast
     - 1
     - 2
     - 13.7
     - 1.9724
     - 0.905
   * - fast
     - 1
     - 3
     - 18.7
     - 1.9972
     - 0.904
   * - fast
     - 1
     - 4
     - 23.8
     - 2.0072
     - 0.910
   * - fast
     - 1
     - 5
     - 28.9
     - 2.0263
     - 0.910
   * - fast
     - 1
     - 6
     - 34.0
     - 2.0425
     - 0.910
   * - fast
     - 1
     - 7
     - 39.1
     - 2.0687
     - 0.905
   * - fast
     - 1
     - 8
     - 44.1
     - 2.0802
     - 0.905
   * - tt
     - 0
     - 1
     - 8.6
     - 1.9191
     - 0.942
   * - tt
     - 0
     - 2
     - 13.7
     - 1.9222
     - 0.953
   * - tt
     - 0
     - 3
     - 18.7
     - 1.9311
     - 0.953
   * - tt
     - 0
     - 4
     - 23.8
     - 1.9394
     - 0.954
   * - tt
     - 0
     - 5
     - 28.9
     - 1.9468
     - 0.954
   * - tt
     - 0
     - 6
     - 34.0
     - 1.9534
     - 0.954
   * - tt
     - 0
     - 7
     - 39.1
     - 1.9592
     - 0.954
   * - tt
     - 0
     - 8
     - 44.1
     - 1.9643
     - 0.954
   * - tt
     - 1
     - 1
     - 8.6
     - 1.8473
     - 0.943
   * - tt
     - 1
     - 2
     - 13.7
     - 1.8569
     - 0.953
   * - tt
     - 1
     - 3
     - 18.7
     - 1.8702
     - 0.953
   * - tt
     - 1
     - 4
     - 23.8
     - 1.8829
     - 0.953
   * - tt
     - 1
     - 5
     - 28.9
     - 1.8946
     - 0.953
   * - tt
     - 1
     - 6
     - 34.0
     - 1.9050
     - 0.953
   * - tt
     - 1
     - 7
     - 39.1
     - 1.9143
     - 0.953
   * - tt
     - 1
     - 8
     - 44.1
     - 1.9225
     - 0.953
