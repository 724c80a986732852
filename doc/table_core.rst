.. Written by scripts/results_table.py from /tmp/ci/build/signoff/core/report.json. Do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - Worst
     - Status
     - Source
   * - phase_margin
     - at least 55
     - deg
     - 68.95
     - 68.74
     - 70.89
     - 68.74
     - met
     - extracted core
   * - ota_area
     - reported
     - um2
     - 
     - 
     - 
     - 1.137e+04 (drawn cell)
     - reported
     - extracted core
   * - bias_area
     - reported
     - um2
     - 
     - 
     - 
     - 2537 (drawn cell)
     - reported
     - extracted core
