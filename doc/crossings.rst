.. ------------------------------------------------------------------------------
.. crossings.rst            written by benches/crossings.py (make crossings)
.. ------------------------------------------------------------------------------

khucap corner crossings
=======================

The three corners of the specification pair slow devices with low supply,
cold and high RC, and fast devices with high supply, heat and low RC. The
crossings below combine the ranges of the specification in the other ways,
and each block's shortest bench is run once at each of them.

1 Run
-----

The figures were made by ``make crossings`` on commit 67395fd, which ran
``signoff sim build/crossings.toml ota_dc loop settling linearity comparator testmux power --corner
ss_hot,ff_cold,ff_hot_low_vdd,ss_low_rc,ff_high_rc --samples 0`` in 622 s of wall time, on the
extracted ``ota`` and ``bias`` and the schematics of the other cells. The
configuration is ``signoff/khucap.toml`` with the corners of
``benches/crossings.toml`` appended, and its bench levels are those of the
locked corners. The crossings are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - vdd (V)
     - Temperature (C)
     - Resistors
     - Capacitors
   * - ss_hot
     - ss
     - 1.71
     - 85
     - high
     - high
   * - ff_cold
     - ff
     - 1.89
     - -20
     - low
     - low
   * - ff_hot_low_vdd
     - ff
     - 1.71
     - 85
     - low
     - low
   * - ss_low_rc
     - ss
     - 1.71
     - -20
     - low
     - low
   * - ff_high_rc
     - ff
     - 1.89
     - 85
     - high
     - high

2 Figures
---------

Every figure that a bench prints is given below as printed, with the rows
that judge it and their limits. A row whose limit names fewer corners is
judged here at the crossings too, because ``--corner`` replaces each row's
corners.

2.1 OTA and bias, ``ota_dc``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of ``ota_dc`` are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Rows and limits
     - ss_hot
     - ff_cold
     - ff_hot_low_vdd
     - ss_low_rc
     - ff_high_rc
   * - av_mid
     - 
     - 1679.7
     - 1772.7
     - 1328.3
     - 1530
     - 1397.5
   * - follower_vsd_v
     - 
     - 0.56705
     - 0.52883
     - 0.36845
     - 0.87312
     - 0.21963
   * - gain_db
     - 
     - 64.504
     - 64.973
     - 62.466
     - 63.694
     - 62.907
   * - gain_droop_pct
     - 
     - 38.927
     - 11.73
     - 38.729
     - 28.88
     - 15.961
   * - gain_min_db
     - ota_gain at least 60
     - 60.221
     - 63.889
     - 58.211
     - 60.734
     - 61.397
   * - gm_mid
     - 
     - 0.0002708
     - 0.00035375
     - 0.00022081
     - 0.00028567
     - 0.00023266
   * - gm_min_us
     - ota_gm at least 200
     - 268.93
     - 350.41
     - 219.27
     - 283.01
     - 230.96
   * - gm_us
     - 
     - 270.8
     - 353.75
     - 220.81
     - 285.67
     - 232.66
   * - i10
     - 
     - 3.7517e-06
     - 5.8362e-06
     - 2.6706e-06
     - 4.3386e-06
     - 2.7376e-06
   * - i50
     - 
     - 4.6011e-05
     - 9.4914e-05
     - 3.7861e-05
     - 5.4667e-05
     - 3.9157e-05
   * - in50
     - 
     - -4.8095e-05
     - -9.6471e-05
     - -4.372e-05
     - -5.4364e-05
     - -5.0933e-05
   * - iout_10mv_ua
     - 
     - 3.7517
     - 5.8362
     - 2.6706
     - 4.3386
     - 2.7376
   * - iout_50mv_ua
     - 
     - 46.011
     - 94.914
     - 37.861
     - 54.667
     - 39.157
   * - iout_m50mv_ua
     - 
     - -48.094
     - -96.471
     - -43.72
     - -54.364
     - -50.933
   * - iq_ua
     - ota_current_stretch at most 6
     - 14.643
     - 14.914
     - 14.825
     - 13.868
     - 15.343
   * - m1_vsd_v
     - 
     - 0.24837
     - 0.33067
     - 0.19155
     - 0.43937
     - 0.14076
   * - nfollower_vds_v
     - 
     - 0.22812
     - 0.30579
     - 0.20603
     - 0.39237
     - 0.14367
   * - x_headroom_v
     - ota_x_headroom at least 0.2
     - 0.5539
     - 0.68798
     - 0.69663
     - 0.39643
     - 0.84543
   * - y_headroom_v
     - ota_y_headroom at least 0.15
     - 0.39372
     - 0.34227
     - 0.36805
     - 0.29928
     - 0.43553

2.2 Charge-amplifier loop, ``loop``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of ``loop`` are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Rows and limits
     - ss_hot
     - ff_cold
     - ff_hot_low_vdd
     - ss_low_rc
     - ff_high_rc
   * - dc_gain_db (cs=1p)
     - 
     - 55.532
     - 55.712
     - 53.188
     - 54.634
     - 53.677
   * - fc (cs=1p)
     - 
     - 9.9573e+05
     - 1.5243e+06
     - 9.5889e+05
     - 1.2338e+06
     - 8.5924e+05
   * - fc_mhz (cs=1p)
     - 
     - 0.99573
     - 1.5243
     - 0.95889
     - 1.2338
     - 0.85924
   * - loop_gain_db (cs=1p)
     - 
     - 55.532
     - 55.712
     - 53.188
     - 54.634
     - 53.677
   * - phc (cs=1p)
     - 
     - -100.5
     - -102.86
     - -98.889
     - -100.8
     - -97.718
   * - pm_deg (cs=1p)
     - phase_margin at least 55
     - 79.496
     - 77.136
     - 81.111
     - 79.203
     - 82.282
   * - dc_gain_db (cs=5p)
     - 
     - 52.102
     - 52.818
     - 49.211
     - 50.939
     - 51.361
   * - fc (cs=5p)
     - 
     - 7.3123e+05
     - 1.0633e+06
     - 6.6338e+05
     - 8.5887e+05
     - 6.3058e+05
   * - fc_mhz (cs=5p)
     - 
     - 0.73123
     - 1.0633
     - 0.66338
     - 0.85886
     - 0.63058
   * - loop_gain_db (cs=5p)
     - 
     - 52.102
     - 52.818
     - 49.211
     - 50.938
     - 51.361
   * - phc (cs=5p)
     - 
     - -97.703
     - -98.962
     - -96.066
     - -97.483
     - -95.624
   * - pm_deg (cs=5p)
     - phase_margin at least 55
     - 82.297
     - 81.038
     - 83.934
     - 82.517
     - 84.376

2.3 Switches and conversion, ``settling``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of ``settling`` are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Rows and limits
     - ss_hot
     - ff_cold
     - ff_hot_low_vdd
     - ss_low_rc
     - ff_high_rc
   * - settle_us (cs=1p)
     - settling at most 2.0
     - 0.68279
     - 0.45132
     - 0.42961
     - 0.60881
     - 0.65049
   * - slew_v_per_us (cs=1p)
     - slew at least 2.0
     - 3.5868
     - 7.1171
     - 4.458
     - 4.7375
     - 4.859
   * - sns_down_mv (cs=1p)
     - 
     - -8.9334
     - -16.793
     - -9.3797
     - -6.8371
     - -9.9028
   * - sns_max (cs=1p)
     - 
     - 0.77905
     - 0.75186
     - 0.75183
     - 0.75155
     - 0.77927
   * - sns_min (cs=1p)
     - 
     - 0.59089
     - 0.58306
     - 0.59043
     - 0.59301
     - 0.5899
   * - sns_pre (cs=1p)
     - 
     - 0.59983
     - 0.59985
     - 0.59981
     - 0.59985
     - 0.59981
   * - sns_up_mv (cs=1p)
     - 
     - 179.22
     - 152.01
     - 152.02
     - 151.7
     - 179.46
   * - step_v (cs=1p)
     - 
     - -0.42324
     - -0.37543
     - -0.37469
     - -0.37481
     - -0.4233
   * - t20 (cs=1p)
     - 
     - 1.0067e-05
     - 1.0041e-05
     - 1.0055e-05
     - 1.005e-05
     - 1.0058e-05
   * - t20_ns (cs=1p)
     - 
     - 67.14
     - 41.31
     - 54.61
     - 49.98
     - 58.28
   * - t80 (cs=1p)
     - 
     - 1.0138e-05
     - 1.0073e-05
     - 1.0105e-05
     - 1.0097e-05
     - 1.0111e-05
   * - t80_ns (cs=1p)
     - 
     - 137.94
     - 72.96
     - 105.04
     - 97.45
     - 110.55
   * - vfinal (cs=1p)
     - 
     - 0.47816
     - 0.52697
     - 0.52688
     - 0.527
     - 0.47819
   * - vstart (cs=1p)
     - 
     - 0.9014
     - 0.90239
     - 0.90157
     - 0.90181
     - 0.90149
   * - settle_us (cs=5p)
     - settling at most 2.0
     - 1.0569
     - 0.64663
     - 1.2323
     - 0.73895
     - 1.4088
   * - slew_v_per_us (cs=5p)
     - slew at least 2.0
     - 2.7281
     - 7.2605
     - 3.9999
     - 4.6117
     - 2.1024
   * - sns_down_mv (cs=5p)
     - 
     - -135.95
     - -186.42
     - -179.33
     - -182.99
     - -130.38
   * - sns_max (cs=5p)
     - 
     - 0.60044
     - 0.60053
     - 0.60052
     - 0.60062
     - 0.60032
   * - sns_min (cs=5p)
     - 
     - 0.46387
     - 0.41343
     - 0.42048
     - 0.41686
     - 0.46942
   * - sns_pre (cs=5p)
     - 
     - 0.59983
     - 0.59985
     - 0.59981
     - 0.59985
     - 0.5998
   * - sns_up_mv (cs=5p)
     - 
     - 0.6109
     - 0.6746
     - 0.7136
     - 0.7696
     - 0.5183
   * - step_v (cs=5p)
     - 
     - 0.28654
     - 0.52881
     - 0.52885
     - 0.52919
     - 0.28614
   * - t20 (cs=5p)
     - 
     - 1.0053e-05
     - 1.0044e-05
     - 1.0062e-05
     - 1.0055e-05
     - 1.0051e-05
   * - t20_ns (cs=5p)
     - 
     - 52.67
     - 44.4
     - 62.42
     - 54.64
     - 51.11
   * - t80 (cs=5p)
     - 
     - 1.0116e-05
     - 1.0088e-05
     - 1.0142e-05
     - 1.0123e-05
     - 1.0133e-05
   * - t80_ns (cs=5p)
     - 
     - 115.69
     - 88.1
     - 141.75
     - 123.49
     - 132.77
   * - vfinal (cs=5p)
     - 
     - 1.1882
     - 1.4317
     - 1.4307
     - 1.4313
     - 1.1879
   * - vstart (cs=5p)
     - 
     - 0.90165
     - 0.90285
     - 0.90184
     - 0.90215
     - 0.90178

2.4 Switches and conversion, ``linearity``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of ``linearity`` are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Rows and limits
     - ss_hot
     - ff_cold
     - ff_hot_low_vdd
     - ss_low_rc
     - ff_high_rc
   * - conv_error_mv
     - conversion_tt at most 16
     - 111.8
     - 131.66
     - 130.7
     - 131.34
     - 112.09
   * - gain_error_pct
     - gain_error -2 to 2; gain_error_corners reported
     - -11.244
     - 13.088
     - 12.986
     - 13.047
     - -11.283
   * - inl_pct
     - nonlinearity at most 0.1
     - 0.0076719
     - 0.01229
     - 0.027174
     - 0.018545
     - 0.0080933
   * - span_v
     - conversion 0.64 to 0.96
     - 0.71004
     - 0.90469
     - 0.90382
     - 0.90434
     - 0.70973
   * - vsample
     - 
     - 0.47816..1.1882
     - 0.52697..1.4317
     - 0.52688..1.4307
     - 0.527..1.4313
     - 0.47819..1.1879

2.5 Window comparator, ``comparator``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of ``comparator`` are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Rows and limits
     - ss_hot
     - ff_cold
     - ff_hot_low_vdd
     - ss_low_rc
     - ff_high_rc
   * - cmp_hi_offset_mv
     - comparator_offset_hi reported
     - 0.50155
     - 1.5007
     - 1.5055
     - 0.502
     - 1.501
   * - cmp_hi_trip_v
     - 
     - 0.9505
     - 0.9515
     - 0.95151
     - 0.9505
     - 0.9515
   * - cmp_lo_offset_mv
     - comparator_offset_lo reported
     - 0.504
     - 0.50235
     - 0.50535
     - 0.50125
     - 0.5014
   * - cmp_lo_trip_v
     - 
     - 0.8505
     - 0.8505
     - 0.8505
     - 0.8505
     - 0.8505
   * - m_hi
     - 
     - -5.3178e-07..1.71
     - 1.5421e-09..1.89
     - 3.6381e-08..1.71
     - 6.7967e-09..1.71
     - 2.0365e-08..1.89
   * - m_lo
     - 
     - 1.3543e-07..1.71
     - 6.3221e-09..1.89
     - 3.4422e-08..1.71
     - 5.873e-09..1.71
     - 2.5446e-08..1.89
   * - m_via
     - 
     - 1.3
     - 1.3
     - 1.3
     - 1.3
     - 1.3
   * - m_vib
     - 
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5
   * - m_vo
     - 
     - 0.85..0.958
     - 0.85..0.958
     - 0.85..0.958
     - 0.85..0.958
     - 0.85..0.958
   * - m_voa
     - 
     - 0.81075
     - 0.78651
     - 0.78622
     - 0.78648
     - 0.81062
   * - m_vob
     - 
     - 0.98827
     - 1.0127
     - 1.0123
     - 1.0126
     - 0.98808
   * - resolution_mv
     - 
     - 1.003
     - 1.0009
     - 1.0031
     - 1.0018
     - 1.0026
   * - search_ok
     - 
     - 1
     - 1
     - 1
     - 1
     - 1

2.6 Test mux, ``testmux``
~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of ``testmux`` are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Rows and limits
     - ss_hot
     - ff_cold
     - ff_hot_low_vdd
     - ss_low_rc
     - ff_high_rc
   * - atest_error_mv
     - testmux_read at most 1.0
     - 0.1429
     - 0.0411
     - 0.0666
     - 0.1657
     - 0.0492
   * - atest_off_mv
     - testmux_off at most 10
     - 3.6171e-05
     - 5.8641e-06
     - 0.00044124
     - 6.4109e-06
     - 0.00042606
   * - v_node
     - 
     - 0.59854..0.93416
     - 0.59973..0.97938
     - 0.59957..0.97894
     - 0.46126..0.97927
     - 0.59971..0.93108
   * - v_pin
     - 
     - 3.6171e-08..0.93406
     - 5.8641e-09..0.97936
     - 4.4124e-07..0.97889
     - 6.4109e-09..0.97911
     - 4.2606e-07..0.93111

2.7 Whole front end, ``power``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of ``power`` are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Rows and limits
     - ss_hot
     - ff_cold
     - ff_hot_low_vdd
     - ss_low_rc
     - ff_high_rc
   * - cmp_hi_max_v
     - comparator_idle_hi at most 0.1
     - 8.2758e-06
     - 1.1818e-05
     - 1.0333e-05
     - 6.9614e-06
     - 1.1766e-05
   * - cmp_lo_max_v
     - comparator_idle_lo at most 0.1
     - 8.2758e-06
     - 1.1818e-05
     - 1.0333e-05
     - 6.9614e-06
     - 1.1766e-05
   * - hi_max
     - 
     - 8.2758e-06
     - 1.1818e-05
     - 1.0333e-05
     - 6.9614e-06
     - 1.1766e-05
   * - idd_ua
     - supply_current at most 20
     - 16.938
     - 17.208
     - 17.055
     - 16.128
     - 17.65
   * - isup
     - 
     - -1.6937e-05
     - -1.7208e-05
     - -1.7055e-05
     - -1.6128e-05
     - -1.765e-05
   * - lo_max
     - 
     - 8.2758e-06
     - 1.1818e-05
     - 1.0333e-05
     - 6.9614e-06
     - 1.1766e-05

3 Verdicts
----------

The verdict of ``signoff sim`` on each row, at its worst crossing, is
listed below with runs that failed.

.. list-table::
   :header-rows: 1

   * - Row or run
     - Verdict
     - Figure
   * - nonlinearity
     - met
     - 0.0271736 % of 0.8 V (at most 0.1) at ff_hot_low_vdd; 5 values from 0.0076719 to 0.027174
   * - settling
     - met
     - 1.40878 us (at most 2) at ff_high_rc cs=5p; 10 values from 0.42961 to 1.4088
   * - slew
     - met
     - 2.1024 V/us (at least 2) at ff_high_rc cs=5p; 10 values from 2.1024 to 7.2605
   * - phase_margin
     - met
     - 77.1362 deg (at least 55) at ff_cold cs=1p; 10 values from 77.136 to 84.376
   * - supply_current
     - met
     - 17.6499 uA (at most 20) at ff_high_rc; 5 values from 16.128 to 17.65
   * - gain_error
     - missed
     - 13.0883 % (at least -2, at most 2) at ff_cold; 5 values from -11.283 to 13.088, 5 outside
   * - conversion_tt
     - missed
     - 131.658 mV (at most 16) at ff_cold; 5 values from 111.8 to 131.66, 5 outside
   * - conversion
     - met
     - 0.904693 V (at least 0.64, at most 0.96) at ff_cold; 5 values from 0.70973 to 0.90469
   * - gain_error_corners
     - measured
     - -11.2438 % (no limit) at ss_hot; 5 values from -11.283 to 13.088
   * - ota_current_stretch
     - missed
     - 15.3432 uA (at most 6) at ff_high_rc; 5 values from 13.868 to 15.343, 5 outside
   * - testmux_read
     - met
     - 0.1657 mV (at most 1) at ss_low_rc; 5 values from 0.0411 to 0.1657
   * - testmux_off
     - met
     - 0.00044124 mV (at most 10) at ff_hot_low_vdd; 5 values from 5.8641e-06 to 0.00044124
   * - comparator_idle_hi
     - met
     - 1.18177e-05 V (at most 0.1) at ff_cold; 5 values from 6.9614e-06 to 1.1818e-05
   * - comparator_idle_lo
     - met
     - 1.18177e-05 V (at most 0.1) at ff_cold; 5 values from 6.9614e-06 to 1.1818e-05
   * - ota_x_headroom
     - met
     - 0.396429 V (at least 0.2) at ss_low_rc; 5 values from 0.39643 to 0.84543
   * - ota_y_headroom
     - met
     - 0.299279 V (at least 0.15) at ss_low_rc; 5 values from 0.29928 to 0.43553
   * - ota_gm
     - met
     - 219.273 uS (at least 200) at ff_hot_low_vdd; 5 values from 219.27 to 350.41
   * - ota_gain
     - missed
     - 58.2113 dB (at least 60) at ff_hot_low_vdd; 5 values from 58.211 to 63.889, 1 outside
   * - comparator_offset_hi
     - measured
     - 0.50155 mV (no limit) at ss_hot; 5 values from 0.50155 to 1.5055
   * - comparator_offset_lo
     - measured
     - 0.504 mV (no limit) at ss_hot; 5 values from 0.50125 to 0.50535
