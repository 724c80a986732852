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
     - 0.006831
     - 0.005029
     - 0.01082
     - 0.01082
     - met
     - extracted core, schematic front end
   * - settling
     - at most 2.0
     - us
     - 0.8259
     - 0.7808
     - 0.5778
     - 0.8259
     - met
     - extracted core, schematic front end
   * - slew
     - at least 2.0
     - V/us
     - 4.667
     - 3.309
     - 4.952
     - 3.309
     - met
     - extracted core, schematic front end
   * - phase_margin
     - at least 55
     - deg
     - 69.3
     - 69.25
     - 71.11
     - 69.25
     - met
     - extracted core, schematic front end
   * - noise
     - at most 1.0
     - fF rms
     - 0.7835
     - 0.8244
     - 0.7392
     - 0.8244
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
     - -0.1543
     - 
     - 
     - -0.1543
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
     - 0.007975
     - 0.007853
     - 0.009619
     - 0.009619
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
     - 4.104
     - 
     - 
     - 4.104
     - met
     - routed logic
   * - flow_hold_slow
     - at least 0
     - ns
     - 0.2263
     - 
     - 
     - 0.2263
     - met
     - routed logic
   * - flow_setup_fast
     - at least 0
     - ns
     - 4.731
     - 
     - 
     - 4.731
     - met
     - routed logic
   * - flow_hold_fast
     - at least 0
     - ns
     - 0.1545
     - 
     - 
     - 0.1545
     - met
     - routed logic
   * - gain_error_corners
     - reported
     - %
     - -0.1543
     - -11.2
     - 13.11
     - 13.11
     - reported
     - extracted core, schematic front end
   * - offset
     - reported
     - mV
     - -0.2757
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
     - 19.08 (3sigma, 20 samples at tt)
     - reported
     - extracted core, schematic front end
   * - logic_area
     - reported
     - um2
     - 1102
     - 
     - 
     - 1102
     - reported
     - routed logic
   * - ota_current_stretch
     - at most 6
     - uA
     - 12.65
     - 
     - 
     - 12.65
     - stretch, missed
     - extracted core
   * - noise_stretch
     - at most 0.7
     - fF rms
     - 0.7835
     - 0.8244
     - 0.7392
     - 0.8244
     - stretch, missed
     - extracted core, schematic front end
   * - testmux_read
     - at most 1.0
     - mV
     - 0.0675
     - 0.1657
     - 0.0492
     - 0.1657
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
     - 1.153e-06
     - 9.987e-07
     - 1.326e-06
     - 1.326e-06
     - met
     - extracted core, schematic front end
   * - comparator_idle_lo
     - at most 0.1
     - V
     - 1.153e-06
     - 9.987e-07
     - 1.326e-06
     - 1.326e-06
     - met
     - extracted core, schematic front end
   * - ota_x_headroom
     - at least 0.2
     - V
     - 0.6254
     - 0.407
     - 0.857
     - 0.407
     - met
     - extracted core
   * - ota_y_headroom
     - at least 0.15
     - V
     - 0.3134
     - 0.2938
     - 0.3384
     - 0.2938
     - met
     - extracted core
   * - ota_gm
     - at least 200
     - uS
     - 271.5
     - 293.5
     - 231.4
     - 231.4
     - met
     - extracted core
   * - ota_gain
     - at least 60
     - dB
     - 65.31
     - 64.49
     - 64.53
     - 64.49
     - met
     - extracted core
   * - mode_change
     - at most 0.2
     - mV
     - 0.0001
     - 0.0001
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
     - 1.501
     - 0.5006
     - 1.502
     - 1.502
     - reported
     - extracted core, schematic front end
   * - comparator_offset_lo
     - reported
     - mV
     - 0.5041
     - 0.504
     - 1.505
     - 1.505
     - reported
     - extracted core, schematic front end
   * - model_gm
     - at least 200
     - uS
     - 276.5
     - 301.5
     - 235.1
     - 235.1
     - met
     - model
   * - psr_ripple
     - at most 0.2
     - mV
     - 0.1133
     - 0.09867
     - 0.1473
     - 0.1473
     - met
     - extracted core, schematic front end
   * - psr_gain
     - at most -50
     - dB
     - -55.75
     - -57.33
     - -53.49
     - -53.49
     - stretch, met
     - extracted core, schematic front end
   * - supply_current_iref
     - at most 20
     - uA
     - 16.92
     - 
     - 
     - 16.92
     - met
     - extracted core, schematic front end
   * - settling_iref
     - at most 2.0
     - us
     - 1.101
     - 1.046
     - 1.061
     - 1.101
     - met
     - extracted core, schematic front end
   * - slew_iref
     - at least 2.0
     - V/us
     - 4.426
     - 3.245
     - 4.563
     - 3.245
     - met
     - extracted core, schematic front end
   * - phase_margin_iref
     - at least 55
     - deg
     - 66.08
     - 65.56
     - 69.03
     - 65.56
     - met
     - extracted core, schematic front end
   * - rate_error
     - at most 0.4
     - mV
     - 0.008
     - 0.0041
     - 0.011
     - 0.011
     - met
     - extracted core, schematic front end
   * - rate_error_iref
     - at most 0.4
     - mV
     - 0.131
     - 0.07
     - 0.159
     - 0.159
     - met
     - extracted core, schematic front end
   * - nonlinearity_fast
     - at most 0.1
     - % of 0.8 V
     - 0.006162
     - 0.00438
     - 0.01082
     - 0.01082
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
     - 514.3
     - 
     - 
     - 514.3
     - reported
     - extracted core, schematic front end
   * - energy_fast
     - reported
     - pJ
     - 64.96
     - 
     - 
     - 64.96
     - reported
     - extracted core, schematic front end
   * - phase_margin_gap
     - at least 55
     - deg
     - 65.84
     - 65.19
     - 68.85
     - 65.19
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
   * - sleep_current
     - at most 50
     - nA
     - 3.905
     - 
     - 
     - 3.905
     - met
     - extracted core, schematic front end
   * - sleep_current_corners
     - reported
     - nA
     - 
     - 3.588
     - 12.59
     - 12.59
     - reported
     - extracted core, schematic front end
   * - sleep_current_clocked
     - at most 1
     - uA
     - 0.01406
     - 
     - 
     - 0.01406
     - met
     - extracted core, schematic front end
   * - sleep_current_clocked_corners
     - reported
     - uA
     - 
     - 0.01142
     - 0.0576
     - 0.0576
     - reported
     - extracted core, schematic front end
   * - logic_current_clocked
     - reported
     - nA
     - 11.55
     - 9.171
     - 31.29
     - 31.29
     - reported
     - extracted core, schematic front end
   * - wake_up
     - at most 0.4
     - mV
     - 0
     - 0.0001
     - 0
     - 0.0001
     - met
     - extracted core, schematic front end
   * - energy_wake
     - reported
     - pJ
     - 515.7
     - 455.4
     - 584.7
     - 584.7
     - reported
     - extracted core, schematic front end
   * - plate_overlap_pd
     - at most 0
     - count
     - 0
     - 0
     - 0
     - 0
     - met
     - extracted core, schematic front end
