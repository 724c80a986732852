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
     - 68.51
     - 67.62
     - 71.99
     - 67.62
     - met
     - extracted core
   * - ota_area
     - reported
     - um2
     - 
     - 
     - 
     - 7669 (drawn cell)
     - reported
     - extracted core
   * - bias_area
     - reported
     - um2
     - 
     - 
     - 
     - 1774 (drawn cell)
     - reported
     - extracted core
