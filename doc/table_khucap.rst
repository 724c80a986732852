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
     - 0.006811
     - 0.004974
     - 0.01081
     - 0.01081
     - met
     - extracted core, schematic front end
   * - settling
     - at most 2.0
     - us
     - 0.8191
     - 0.7709
     - 0.5837
     - 0.8191
     - met
     - extracted core, schematic front end
   * - slew
     - at least 2.0
     - V/us
     - 4.688
     - 3.311
     - 4.972
     - 3.311
     - met
     - extracted core, schematic front end
   * - phase_margin
     - at least 55
     - deg
     - 69.48
     - 69.44
     - 71.3
     - 69.44
     - met
     - extracted core, schematic front end
   * - noise
     - at most 1.0
     - fF rms
     - 0.7825
     - 0.8239
     - 0.7362
     - 0.8239
     - met
     - extracted core, schematic front end
   * - supply_current
     - at most 20
     - uA
     - 14.29
     - 
     - 
     - 14.29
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
     - -0.1541
     - 
     - 
     - -0.1541
     - met
     - extracted core, schematic front end
   * - conversion_tt
     - at most 16
     - mV
     - 0.984
     - 
     - 
     - 0.984
     - met
     - extracted core, schematic front end
   * - conversion
     - 0.64 to 0.96
     - V
     - 0.7988
     - 0.7104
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
     - 0.006861
     - 0.007458
     - 0.004948
     - 0.007458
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
     - 4.881
     - 
     - 
     - 4.881
     - met
     - routed logic
   * - flow_hold_slow
     - at least 0
     - ns
     - 0.1359
     - 
     - 
     - 0.1359
     - met
     - routed logic
   * - flow_setup_fast
     - at least 0
     - ns
     - 4.938
     - 
     - 
     - 4.938
     - met
     - routed logic
   * - flow_hold_fast
     - at least 0
     - ns
     - 0.0862
     - 
     - 
     - 0.0862
     - met
     - routed logic
   * - gain_error_corners
     - reported
     - %
     - -0.1541
     - -11.19
     - 13.11
     - 13.11
     - reported
     - extracted core, schematic front end
   * - offset
     - reported
     - mV
     - -0.2768
     - -66.57
     - 79.41
     - 79.41
     - reported
     - extracted core, schematic front end
   * - offset_mismatch
     - reported
     - mV
     - 
     - 
     - 
     - -24.79 (3sigma, 20 samples at tt)
     - reported
     - extracted core, schematic front end
   * - logic_area
     - reported
     - um2
     - 969.7
     - 
     - 
     - 969.7
     - reported
     - routed logic
   * - ota_current_stretch
     - at most 6
     - uA
     - 12.66
     - 
     - 
     - 12.66
     - stretch, missed
     - extracted core
   * - noise_stretch
     - at most 0.7
     - fF rms
     - 0.7825
     - 0.8239
     - 0.7362
     - 0.8239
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
     - 9.918e-06
     - 6.41e-06
     - 0.0004384
     - 0.0004384
     - met
     - extracted core, schematic front end
   * - comparator_idle_hi
     - at most 0.1
     - V
     - 1.101e-06
     - 9.498e-07
     - 1.255e-06
     - 1.255e-06
     - met
     - extracted core, schematic front end
   * - comparator_idle_lo
     - at most 0.1
     - V
     - 1.101e-06
     - 9.498e-07
     - 1.255e-06
     - 1.255e-06
     - met
     - extracted core, schematic front end
   * - ota_x_headroom
     - at least 0.2
     - V
     - 0.6254
     - 0.4069
     - 0.8568
     - 0.4069
     - met
     - extracted core
   * - ota_y_headroom
     - at least 0.15
     - V
     - 0.3137
     - 0.2941
     - 0.339
     - 0.2941
     - met
     - extracted core
   * - ota_gm
     - at least 200
     - uS
     - 271.9
     - 294
     - 231.6
     - 231.6
     - met
     - extracted core
   * - ota_gain
     - at least 60
     - dB
     - 65.31
     - 64.5
     - 64.53
     - 64.5
     - met
     - extracted core
   * - mode_change
     - at most 0.2
     - mV
     - 0.0001
     - 0
     - 0.0005
     - 0.0005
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
     - 0.5004
     - 1.501
     - 1.501
     - reported
     - extracted core, schematic front end
   * - comparator_offset_lo
     - reported
     - mV
     - 0.502
     - 0.5021
     - 1.502
     - 1.502
     - reported
     - extracted core, schematic front end
   * - model_gm
     - at least 200
     - uS
     - 276.9
     - 302.1
     - 235.3
     - 235.3
     - met
     - model
   * - psr_ripple
     - at most 0.2
     - mV
     - 0.1134
     - 0.09885
     - 0.1485
     - 0.1485
     - met
     - extracted core, schematic front end
   * - psr_gain
     - at most -50
     - dB
     - -55.75
     - -57.33
     - -53.45
     - -53.45
     - stretch, met
     - extracted core, schematic front end
   * - supply_current_iref
     - at most 20
     - uA
     - 16.93
     - 
     - 
     - 16.93
     - met
     - extracted core, schematic front end
   * - settling_iref
     - at most 2.0
     - us
     - 1.091
     - 1.031
     - 1.091
     - 1.091
     - met
     - extracted core, schematic front end
   * - slew_iref
     - at least 2.0
     - V/us
     - 4.461
     - 3.237
     - 4.594
     - 3.237
     - met
     - extracted core, schematic front end
   * - phase_margin_iref
     - at least 55
     - deg
     - 66.29
     - 65.79
     - 69.25
     - 65.79
     - met
     - extracted core, schematic front end
   * - rate_error
     - at most 0.4
     - mV
     - 0.009
     - 0.0028
     - 0.01
     - 0.01
     - met
     - extracted core, schematic front end
   * - rate_error_iref
     - at most 0.4
     - mV
     - 0.122
     - 0.064
     - 0.179
     - 0.179
     - met
     - extracted core, schematic front end
   * - nonlinearity_fast
     - at most 0.1
     - % of 0.8 V
     - 0.006134
     - 0.004384
     - 0.01101
     - 0.01101
     - met
     - extracted core, schematic front end
   * - supply_current_fast
     - reported
     - uA
     - 14.44
     - 
     - 
     - 14.44
     - reported
     - extracted core, schematic front end
   * - energy
     - reported
     - pJ
     - 514.6
     - 
     - 
     - 514.6
     - reported
     - extracted core, schematic front end
   * - energy_fast
     - reported
     - pJ
     - 64.98
     - 
     - 
     - 64.98
     - reported
     - extracted core, schematic front end
   * - phase_margin_gap
     - at least 55
     - deg
     - 66.04
     - 65.43
     - 69.06
     - 65.43
     - met
     - extracted core, schematic front end
   * - plate_overlap
     - at most 0
     - count
     - 0
     - 0
     - 0
     - 0
     - met
     - extracted core, schematic front end
   * - plate_overlap_modes
     - at most 0
     - count
     - 0
     - 0
     - 0
     - 0
     - met
     - extracted core, schematic front end
   * - sns_excursion_up
     - at most 180
     - mV
     - 166.4
     - 179.1
     - 151.8
     - 179.1
     - met
     - extracted core, schematic front end
   * - sns_excursion_down
     - at least -178
     - mV
     - -141.4
     - -118.9
     - -165.2
     - -165.2
     - met
     - extracted core, schematic front end
   * - sns_excursion_down_cold
     - at least -178
     - mV
     - 
     - 
     - -174.6
     - -174.6
     - met
     - extracted core, schematic front end
