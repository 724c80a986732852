.. Written by scripts/results_table.py from /tmp/ci/build/signoff/khucap/report.json. Do not edit.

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
   * - nonlinearity
     - at most 0.1
     - % of 0.8 V
     - 0.006718
     - 0.004746
     - 0.01127
     - 0.01127
     - met
     - extracted core, schematic front end
   * - settling
     - at most 2.0
     - us
     - 0.7133
     - 0.6256
     - 0.7571
     - 0.7571
     - met
     - extracted core, schematic front end
   * - slew
     - at least 2.0
     - V/us
     - 4.691
     - 3.045
     - 5.069
     - 3.045
     - met
     - extracted core, schematic front end
   * - phase_margin
     - at least 55
     - deg
     - 68.88
     - 68.2
     - 72.21
     - 68.2
     - met
     - extracted core, schematic front end
   * - noise
     - at most 1.0
     - fF rms
     - 0.7431
     - 0.7867
     - 0.6955
     - 0.7867
     - met
     - extracted core, schematic front end
   * - supply_current
     - at most 20
     - uA
     - 16.94
     - 
     - 
     - 16.94
     - met
     - extracted core, schematic front end
   * - selftest
     - at least 1
     - 1 = pass
     - 1
     - 1
     - 1
     - 1
     - met
     - extracted core, schematic front end
   * - selftest_cycles
     - at most 64
     - clock cycles
     - 4
     - 4
     - 4
     - 4
     - met
     - extracted core, schematic front end
   * - selftest_mismatch
     - at least 1
     - 1 = pass
     - 
     - 
     - 
     - 1 (every sample, 10 samples at tt)
     - met
     - extracted core, schematic front end
   * - gain_error
     - -2 to 2
     - %
     - -0.1493
     - 
     - 
     - -0.1493
     - met
     - extracted core, schematic front end
   * - conversion_tt
     - at most 16
     - mV
     - 0.941
     - 
     - 
     - 0.941
     - met
     - extracted core, schematic front end
   * - conversion
     - 0.64 to 0.96
     - V
     - 0.7988
     - 0.7105
     - 0.9048
     - 0.9048
     - met
     - extracted core, schematic front end
   * - startup
     - at most 1.0
     - mV
     - 0
     - 0
     - 0
     - 0
     - met
     - extracted core, schematic front end
   * - model_agreement
     - at most 4
     - mV
     - 0.004689
     - 0.006902
     - 0.00486
     - 0.006902
     - met
     - model
   * - logic_bench
     - at most 0
     - count
     - 0
     - 
     - 
     - 0
     - met
     - logic (RTL)
   * - logic_reset
     - at most 0
     - count
     - 0
     - 
     - 
     - 0
     - met
     - logic (RTL)
   * - flow_violations
     - at most 0
     - count
     - 0
     - 
     - 
     - 0
     - met
     - routed logic
   * - flow_setup_slow
     - at least 0
     - ns
     - 4.878
     - 
     - 
     - 4.878
     - met
     - routed logic
   * - flow_hold_slow
     - at least 0
     - ns
     - 0.6394
     - 
     - 
     - 0.6394
     - met
     - routed logic
   * - flow_setup_fast
     - at least 0
     - ns
     - 4.937
     - 
     - 
     - 4.937
     - met
     - routed logic
   * - flow_hold_fast
     - at least 0
     - ns
     - 0.1619
     - 
     - 
     - 0.1619
     - met
     - routed logic
   * - gain_error_corners
     - reported
     - %
     - -0.1493
     - -11.19
     - 13.1
     - 13.1
     - reported
     - extracted core, schematic front end
   * - offset
     - reported
     - mV
     - -0.2545
     - -66.55
     - 79.39
     - 79.39
     - reported
     - extracted core, schematic front end
   * - offset_mismatch
     - reported
     - mV
     - 
     - 
     - 
     - 21.69 (3sigma, 20 samples at tt)
     - reported
     - extracted core, schematic front end
   * - logic_area
     - reported
     - um2
     - 979.7
     - 
     - 
     - 979.7
     - reported
     - routed logic
   * - ota_current_stretch
     - at most 6
     - uA
     - 14.73
     - 
     - 
     - 14.73
     - stretch, missed
     - extracted core
   * - noise_stretch
     - at most 0.7
     - fF rms
     - 0.7431
     - 0.7867
     - 0.6955
     - 0.7867
     - stretch, missed
     - extracted core, schematic front end
   * - testmux_read
     - at most 1.0
     - mV
     - 0.0675
     - 0.1658
     - 0.0492
     - 0.1658
     - met
     - extracted core, schematic front end
   * - testmux_off
     - at most 10
     - mV
     - 9.921e-06
     - 6.41e-06
     - 0.0004396
     - 0.0004396
     - met
     - extracted core, schematic front end
   * - comparator_idle_hi
     - at most 0.1
     - V
     - 9.961e-06
     - 6.962e-06
     - 1.176e-05
     - 1.176e-05
     - met
     - extracted core, schematic front end
   * - comparator_idle_lo
     - at most 0.1
     - V
     - 9.961e-06
     - 6.962e-06
     - 1.176e-05
     - 1.176e-05
     - met
     - extracted core, schematic front end
   * - ota_x_headroom
     - at least 0.2
     - V
     - 0.6141
     - 0.3964
     - 0.8455
     - 0.3964
     - met
     - extracted core
   * - ota_y_headroom
     - at least 0.15
     - V
     - 0.3659
     - 0.3463
     - 0.387
     - 0.3463
     - met
     - extracted core
   * - ota_gm
     - at least 200
     - uS
     - 307.3
     - 344
     - 240.2
     - 240.2
     - met
     - extracted core
   * - ota_gain
     - at least 60
     - dB
     - 65.47
     - 64.8
     - 64.11
     - 64.11
     - met
     - extracted core
   * - mode_change
     - at most 0.2
     - mV
     - 0.0001
     - 0
     - 0.0004
     - 0.0004
     - met
     - extracted core, schematic front end
   * - mode_change_sequence
     - at least 1
     - 1 = as planned
     - 1
     - 1
     - 1
     - 1
     - met
     - extracted core, schematic front end
   * - recovery
     - at most 1.0
     - mV
     - 0
     - 0
     - 0
     - 0
     - met
     - extracted core, schematic front end
   * - recovery_open
     - reported
     - V
     - 0.3005
     - 0.3005
     - 0.3006
     - 0.3006
     - reported
     - extracted core, schematic front end
   * - recovery_over
     - reported
     - V
     - 1.499
     - 1.366
     - 1.657
     - 1.657
     - reported
     - extracted core, schematic front end
   * - comparator_offset_hi
     - reported
     - mV
     - 1.5
     - 0.5003
     - 1.499
     - 1.5
     - reported
     - extracted core, schematic front end
   * - comparator_offset_lo
     - reported
     - mV
     - 0.5016
     - 0.5025
     - 1.503
     - 1.503
     - reported
     - extracted core, schematic front end
   * - model_gm
     - at least 200
     - uS
     - 313.8
     - 355.3
     - 244
     - 244
     - met
     - model
