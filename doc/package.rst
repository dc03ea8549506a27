.. Written by bench/package.py from build/package; do not edit.

.. list-table::
   :header-rows: 1

   * - Across the pins (pF)
     - Ripple (mV)
     - Eye ratio
   * - 50
     - 66.4
     - 0.870
   * - 100
     - 55.5
     - 0.862
   * - 150
     - 47.5
     - 0.850
   * - 300
     - 41.8
     - 0.856
