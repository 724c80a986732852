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
     - 69.14
     - 68.92
     - 71.09
     - 68.92
     - met
     - extracted core
   * - ota_area
     - reported
     - um2
     - 
     - 
     - 
     - 1.09e+04 (drawn cell)
     - reported
     - extracted core
   * - bias_area
     - reported
     - um2
     - 
     - 
     - 
     - 2385 (drawn cell)
     - reported
     - extracted core
