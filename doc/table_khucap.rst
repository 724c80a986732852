.. Written by benches/results_table.py from /tmp/ci/build/signoff/khucap/report.json. Do not edit.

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
     - 0.009505
     - 0.00663
     - 0.0165
     - 0.0165
     - met
     - extracted core, schematic front end
   * - settling
     - at most 2.0
     - us
     - 0.6028
     - 0.6246
     - 1.062
     - 1.062
     - met
     - extracted core, schematic front end
   * - slew
     - at least 2.0
     - V/us
     - 4.738
     - 3.153
     - 4.982
     - 3.153
     - met
     - extracted core, schematic front end
   * - phase_margin
     - at least 55
     - deg
     - 78.2
     - 77.56
     - 80.46
     - 77.56
     - met
     - extracted core, schematic front end
   * - noise
     - at most 1.0
     - fF rms
     - 0.7357
     - 0.7777
     - 0.6907
     - 0.7777
     - met
     - extracted core, schematic front end
   * - supply_current
     - at most 20
     - uA
     - 16.96
     - 
     - 
     - 16.96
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
     - -0.1959
     - 
     - 
     - -0.1959
     - met
     - extracted core, schematic front end
   * - conversion_tt
     - at most 16
     - mV
     - 1.264
     - 
     - 
     - 1.264
     - met
     - extracted core, schematic front end
   * - conversion
     - 0.64 to 0.96
     - V
     - 0.7984
     - 0.7102
     - 0.9042
     - 0.9042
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
     - 0.007667
     - 0.005847
     - 0.004857
     - 0.007667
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
     - -0.1959
     - -11.22
     - 13.02
     - 13.02
     - reported
     - extracted core, schematic front end
   * - offset
     - reported
     - mV
     - -0.3548
     - -66.6
     - 79.19
     - 79.19
     - reported
     - extracted core, schematic front end
   * - offset_mismatch
     - reported
     - mV
     - 
     - 
     - 
     - -17.22 (3sigma, 20 samples at tt)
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
     - 14.75
     - 
     - 
     - 14.75
     - stretch, missed
     - extracted core
   * - noise_stretch
     - at most 0.7
     - fF rms
     - 0.7357
     - 0.7777
     - 0.6907
     - 0.7777
     - stretch, missed
     - extracted core, schematic front end
   * - testmux_read
     - at most 1.0
     - mV
     - 0.0674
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
     - 9.965e-06
     - 6.962e-06
     - 1.179e-05
     - 1.179e-05
     - met
     - extracted core, schematic front end
   * - comparator_idle_lo
     - at most 0.1
     - V
     - 9.965e-06
     - 6.962e-06
     - 1.179e-05
     - 1.179e-05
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
     - 308.5
     - 345.3
     - 241.4
     - 241.4
     - met
     - extracted core
   * - ota_gain
     - at least 60
     - dB
     - 62.89
     - 62.46
     - 61.62
     - 61.62
     - met
     - extracted core
   * - mode_change
     - at most 0.2
     - mV
     - 0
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
     - 0.3006
     - 0.3006
     - 0.3007
     - 0.3007
     - reported
     - extracted core, schematic front end
   * - recovery_over
     - reported
     - V
     - 1.498
     - 1.366
     - 1.657
     - 1.657
     - reported
     - extracted core, schematic front end
   * - comparator_offset_hi
     - reported
     - mV
     - 0.5011
     - 0.501
     - 1.502
     - 1.502
     - reported
     - extracted core, schematic front end
   * - comparator_offset_lo
     - reported
     - mV
     - 0.5003
     - 0.5012
     - 0.5007
     - 0.5012
     - reported
     - extracted core, schematic front end
   * - model_gm
     - at least 200
     - uS
     - 315.1
     - 356.6
     - 245.3
     - 245.3
     - met
     - model
