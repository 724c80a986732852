.. ------------------------------------------------------------------------------
.. crossings.rst            written by scripts/crossings.py (make crossings)
.. ------------------------------------------------------------------------------

khucap corner crossings
=======================

The three corners of the specification pair slow devices with low supply,
cold and high RC, and fast devices with high supply, heat and low RC. The
crossings below combine the ranges of the specification in the other ways,
and each block's shortest bench is run once at each of them.

1 Run
-----

The figures were made by ``make crossings`` on commit 90b38b1, which ran
``signoff sim build/crossings.toml ota_dc loop settling linearity comparator testmux power --corner
ss_hot,ff_cold,ff_hot_low_vdd,ss_low_rc,ff_high_rc --samples 0`` in 938 s of wall time, on the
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
     - 2216.4
     - 2192.5
     - 1865
     - 1908.5
     - 2170.9
   * - follower_vsd_v
     - 
     - 0.53354
     - 0.50188
     - 0.33679
     - 0.84586
     - 0.18856
   * - gain_db
     - 
     - 66.913
     - 66.819
     - 65.414
     - 65.614
     - 66.733
   * - gain_droop_pct
     - 
     - 37.185
     - 9.5871
     - 37.343
     - 26.207
     - 14.303
   * - gain_min_db
     - ota_gain at least 60
     - 62.874
     - 65.944
     - 61.353
     - 62.974
     - 65.392
   * - gm_mid
     - 
     - 0.00024537
     - 0.00030954
     - 0.00021424
     - 0.00025227
     - 0.00025281
   * - gm_min_us
     - ota_gm at least 200
     - 243.59
     - 306.58
     - 212.68
     - 249.85
     - 250.94
   * - gm_us
     - 
     - 245.37
     - 309.55
     - 214.24
     - 252.27
     - 252.81
   * - i10
     - 
     - 3.2392e-06
     - 4.5873e-06
     - 2.5797e-06
     - 3.4749e-06
     - 3.1628e-06
   * - i50
     - 
     - 4.9008e-05
     - 9.3293e-05
     - 4.0575e-05
     - 5.3721e-05
     - 4.4772e-05
   * - in50
     - 
     - -5.0705e-05
     - -9.4194e-05
     - -4.5627e-05
     - -5.3469e-05
     - -5.6731e-05
   * - iout_10mv_ua
     - 
     - 3.2392
     - 4.5873
     - 2.5797
     - 3.4749
     - 3.1628
   * - iout_50mv_ua
     - 
     - 49.008
     - 93.293
     - 40.575
     - 53.721
     - 44.772
   * - iout_m50mv_ua
     - 
     - -50.705
     - -94.194
     - -45.627
     - -53.469
     - -56.731
   * - iq_ua
     - ota_current_stretch at most 6
     - 12.596
     - 12.815
     - 12.961
     - 11.938
     - 13.427
   * - m1_vsd_v
     - 
     - 0.30227
     - 0.37359
     - 0.23265
     - 0.4775
     - 0.1873
   * - nfollower_vds_v
     - 
     - 0.28795
     - 0.35447
     - 0.25761
     - 0.43817
     - 0.19497
   * - x_headroom_v
     - ota_x_headroom at least 0.2
     - 0.56601
     - 0.69808
     - 0.70842
     - 0.40646
     - 0.85732
   * - y_headroom_v
     - ota_y_headroom at least 0.15
     - 0.33622
     - 0.29575
     - 0.32054
     - 0.25657
     - 0.38521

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
     - 57.774
     - 57.531
     - 55.94
     - 56.44
     - 57.417
   * - fc (cs=1p)
     - 
     - 8.8969e+05
     - 1.3105e+06
     - 9.1679e+05
     - 1.0736e+06
     - 9.193e+05
   * - fc_mhz (cs=1p)
     - 
     - 0.88969
     - 1.3105
     - 0.91679
     - 1.0736
     - 0.9193
   * - loop_gain_db (cs=1p)
     - 
     - 57.774
     - 57.531
     - 55.94
     - 56.44
     - 57.417
   * - phc (cs=1p)
     - 
     - -108.9
     - -112.23
     - -107.99
     - -109.3
     - -108.07
   * - pm_deg (cs=1p)
     - phase_margin at least 55; phase_margin_iref at least 55
     - 71.104
     - 67.767
     - 72.01
     - 70.704
     - 71.929
   * - dc_gain_db (cs=1p iref=0.8u)
     - 
     - 56.488
     - 56.049
     - 54.814
     - 54.981
     - 56.52
   * - fc (cs=1p iref=0.8u)
     - 
     - 6.5912e+05
     - 9.595e+05
     - 6.9291e+05
     - 7.8311e+05
     - 7.2105e+05
   * - fc_mhz (cs=1p iref=0.8u)
     - 
     - 0.65912
     - 0.9595
     - 0.69291
     - 0.78311
     - 0.72105
   * - loop_gain_db (cs=1p iref=0.8u)
     - 
     - 56.488
     - 56.049
     - 54.814
     - 54.98
     - 56.52
   * - phc (cs=1p iref=0.8u)
     - 
     - -105.97
     - -108.55
     - -105.58
     - -106.12
     - -106.22
   * - pm_deg (cs=1p iref=0.8u)
     - phase_margin at least 55; phase_margin_iref at least 55
     - 74.032
     - 71.446
     - 74.421
     - 73.88
     - 73.785
   * - dc_gain_db (cs=1p iref=1.2u)
     - 
     - 58.74
     - 58.743
     - 56.666
     - 57.656
     - 57.451
   * - fc (cs=1p iref=1.2u)
     - 
     - 1.1241e+06
     - 1.6855e+06
     - 1.1254e+06
     - 1.3889e+06
     - 1.0346e+06
   * - fc_mhz (cs=1p iref=1.2u)
     - 
     - 1.124
     - 1.6855
     - 1.1254
     - 1.3889
     - 1.0346
   * - loop_gain_db (cs=1p iref=1.2u)
     - 
     - 58.74
     - 58.743
     - 56.666
     - 57.656
     - 57.45
   * - phc (cs=1p iref=1.2u)
     - 
     - -111.5
     - -115.79
     - -109.73
     - -112.49
     - -107.92
   * - pm_deg (cs=1p iref=1.2u)
     - phase_margin at least 55; phase_margin_iref at least 55
     - 68.498
     - 64.208
     - 70.266
     - 67.51
     - 72.078
   * - dc_gain_db (cs=5p)
     - 
     - 54.843
     - 54.896
     - 52.461
     - 53.155
     - 55.458
   * - fc (cs=5p)
     - 
     - 6.5826e+05
     - 9.2291e+05
     - 6.3967e+05
     - 7.5344e+05
     - 6.7989e+05
   * - fc_mhz (cs=5p)
     - 
     - 0.65826
     - 0.92291
     - 0.63967
     - 0.75344
     - 0.67989
   * - loop_gain_db (cs=5p)
     - 
     - 54.843
     - 54.896
     - 52.461
     - 53.155
     - 55.458
   * - phc (cs=5p)
     - 
     - -104.03
     - -105.72
     - -102.55
     - -103.58
     - -103.39
   * - pm_deg (cs=5p)
     - phase_margin at least 55; phase_margin_iref at least 55
     - 75.968
     - 74.28
     - 77.448
     - 76.421
     - 76.605
   * - dc_gain_db (cs=5p iref=0.8u)
     - 
     - 53.58
     - 53.392
     - 51.348
     - 51.727
     - 54.508
   * - fc (cs=5p iref=0.8u)
     - 
     - 4.8693e+05
     - 6.7396e+05
     - 4.8294e+05
     - 5.4893e+05
     - 5.3281e+05
   * - fc_mhz (cs=5p iref=0.8u)
     - 
     - 0.48693
     - 0.67396
     - 0.48294
     - 0.54893
     - 0.53281
   * - loop_gain_db (cs=5p iref=0.8u)
     - 
     - 53.58
     - 53.392
     - 51.348
     - 51.727
     - 54.508
   * - phc (cs=5p iref=0.8u)
     - 
     - -101.81
     - -103.05
     - -100.83
     - -101.3
     - -101.99
   * - pm_deg (cs=5p iref=0.8u)
     - phase_margin at least 55; phase_margin_iref at least 55
     - 78.185
     - 76.946
     - 79.167
     - 78.7
     - 78.005
   * - dc_gain_db (cs=5p iref=1.2u)
     - 
     - 55.791
     - 56.131
     - 53.177
     - 54.344
     - 55.542
   * - fc (cs=5p iref=1.2u)
     - 
     - 8.3297e+05
     - 1.1907e+06
     - 7.8625e+05
     - 9.7709e+05
     - 7.6469e+05
   * - fc_mhz (cs=5p iref=1.2u)
     - 
     - 0.83298
     - 1.1907
     - 0.78625
     - 0.97708
     - 0.76469
   * - loop_gain_db (cs=5p iref=1.2u)
     - 
     - 55.791
     - 56.131
     - 53.176
     - 54.344
     - 55.542
   * - phc (cs=5p iref=1.2u)
     - 
     - -106.02
     - -108.33
     - -103.81
     - -105.9
     - -103.28
   * - pm_deg (cs=5p iref=1.2u)
     - phase_margin at least 55; phase_margin_iref at least 55
     - 73.982
     - 71.672
     - 76.194
     - 74.1
     - 76.723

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
     - settling at most 2.0; settling_iref at most 2.0
     - 0.67839
     - 0.46955
     - 0.6775
     - 0.51646
     - 0.66531
   * - slew_v_per_us (cs=1p)
     - slew at least 2.0; slew_iref at least 2.0
     - 3.5432
     - 7.1313
     - 4.4548
     - 4.6577
     - 4.8405
   * - sns_down_mv (cs=1p)
     - 
     - -8.9407
     - -20.376
     - -9.4052
     - -6.8445
     - -9.9228
   * - sns_max (cs=1p)
     - 
     - 0.7798
     - 0.75267
     - 0.7524
     - 0.75235
     - 0.77993
   * - sns_min (cs=1p)
     - 
     - 0.59097
     - 0.57947
     - 0.59052
     - 0.59304
     - 0.59002
   * - sns_pre (cs=1p)
     - 
     - 0.59991
     - 0.59984
     - 0.59993
     - 0.59988
     - 0.59994
   * - sns_up_mv (cs=1p)
     - 
     - 179.88
     - 152.83
     - 152.47
     - 152.47
     - 179.99
   * - step_v (cs=1p)
     - 
     - -0.42347
     - -0.37546
     - -0.37494
     - -0.37494
     - -0.42363
   * - t20 (cs=1p)
     - 
     - 1.0074e-05
     - 1.0046e-05
     - 1.006e-05
     - 1.0055e-05
     - 1.0064e-05
   * - t20_ns (cs=1p)
     - 
     - 73.56
     - 45.68
     - 60.4
     - 55.01
     - 64.25
   * - t80 (cs=1p)
     - 
     - 1.0145e-05
     - 1.0077e-05
     - 1.0111e-05
     - 1.0103e-05
     - 1.0117e-05
   * - t80_ns (cs=1p)
     - 
     - 145.27
     - 77.27
     - 110.9
     - 103.31
     - 116.76
   * - vfinal (cs=1p)
     - 
     - 0.47809
     - 0.52691
     - 0.52683
     - 0.52693
     - 0.47809
   * - vstart (cs=1p)
     - 
     - 0.90156
     - 0.90238
     - 0.90177
     - 0.90187
     - 0.90172
   * - settle_us (cs=1p iref=0.8u)
     - settling at most 2.0; settling_iref at most 2.0
     - 1.003
     - 0.44769
     - 0.96654
     - 0.82991
     - 0.89687
   * - slew_v_per_us (cs=1p iref=0.8u)
     - slew at least 2.0; slew_iref at least 2.0
     - 3.4794
     - 6.7059
     - 4.2654
     - 4.521
     - 4.6181
   * - sns_down_mv (cs=1p iref=0.8u)
     - 
     - -8.9312
     - -13.889
     - -9.3962
     - -6.8442
     - -9.8869
   * - sns_max (cs=1p iref=0.8u)
     - 
     - 0.77987
     - 0.75276
     - 0.75246
     - 0.75243
     - 0.78001
   * - sns_min (cs=1p iref=0.8u)
     - 
     - 0.59094
     - 0.586
     - 0.59052
     - 0.59304
     - 0.59006
   * - sns_pre (cs=1p iref=0.8u)
     - 
     - 0.59987
     - 0.59989
     - 0.59991
     - 0.59989
     - 0.59994
   * - sns_up_mv (cs=1p iref=0.8u)
     - 
     - 180
     - 152.87
     - 152.54
     - 152.54
     - 180.06
   * - step_v (cs=1p iref=0.8u)
     - 
     - -0.42338
     - -0.37553
     - -0.37493
     - -0.37494
     - -0.42363
   * - t20 (cs=1p iref=0.8u)
     - 
     - 1.0081e-05
     - 1.0051e-05
     - 1.0067e-05
     - 1.0061e-05
     - 1.0072e-05
   * - t20_ns (cs=1p iref=0.8u)
     - 
     - 80.69
     - 51.13
     - 67.11
     - 60.53
     - 71.63
   * - t80 (cs=1p iref=0.8u)
     - 
     - 1.0154e-05
     - 1.0085e-05
     - 1.012e-05
     - 1.011e-05
     - 1.0127e-05
   * - t80_ns (cs=1p iref=0.8u)
     - 
     - 153.7
     - 84.73
     - 119.85
     - 110.29
     - 126.67
   * - vfinal (cs=1p iref=0.8u)
     - 
     - 0.4781
     - 0.52692
     - 0.52681
     - 0.52695
     - 0.47809
   * - vstart (cs=1p iref=0.8u)
     - 
     - 0.90148
     - 0.90246
     - 0.90174
     - 0.90189
     - 0.90173
   * - settle_us (cs=1p iref=1.2u)
     - settling at most 2.0; settling_iref at most 2.0
     - 0.50343
     - 0.50328
     - 0.52315
     - 0.50836
     - 0.61584
   * - slew_v_per_us (cs=1p iref=1.2u)
     - slew at least 2.0; slew_iref at least 2.0
     - 3.5737
     - 7.4241
     - 4.5532
     - 4.722
     - 4.9705
   * - sns_down_mv (cs=1p iref=1.2u)
     - 
     - -8.9438
     - -25.043
     - -9.3951
     - -6.8744
     - -9.9206
   * - sns_max (cs=1p iref=1.2u)
     - 
     - 0.7797
     - 0.7526
     - 0.75232
     - 0.75226
     - 0.77984
   * - sns_min (cs=1p iref=1.2u)
     - 
     - 0.59094
     - 0.57483
     - 0.5905
     - 0.59299
     - 0.58999
   * - sns_pre (cs=1p iref=1.2u)
     - 
     - 0.59988
     - 0.59988
     - 0.5999
     - 0.59986
     - 0.59991
   * - sns_up_mv (cs=1p iref=1.2u)
     - 
     - 179.81
     - 152.72
     - 152.43
     - 152.4
     - 179.93
   * - step_v (cs=1p iref=1.2u)
     - 
     - -0.42342
     - -0.37554
     - -0.37488
     - -0.37493
     - -0.42357
   * - t20 (cs=1p iref=1.2u)
     - 
     - 1.0069e-05
     - 1.0042e-05
     - 1.0056e-05
     - 1.0051e-05
     - 1.0059e-05
   * - t20_ns (cs=1p iref=1.2u)
     - 
     - 68.8
     - 41.88
     - 55.82
     - 51.25
     - 59.16
   * - t80 (cs=1p iref=1.2u)
     - 
     - 1.014e-05
     - 1.0072e-05
     - 1.0105e-05
     - 1.0099e-05
     - 1.011e-05
   * - t80_ns (cs=1p iref=1.2u)
     - 
     - 139.89
     - 72.23
     - 105.22
     - 98.89
     - 110.29
   * - vfinal (cs=1p iref=1.2u)
     - 
     - 0.47809
     - 0.52691
     - 0.52683
     - 0.52691
     - 0.4781
   * - vstart (cs=1p iref=1.2u)
     - 
     - 0.9015
     - 0.90244
     - 0.90172
     - 0.90184
     - 0.90168
   * - settle_us (cs=5p)
     - settling at most 2.0; settling_iref at most 2.0
     - 0.70461
     - 0.67722
     - 0.91702
     - 0.76235
     - 0.92644
   * - slew_v_per_us (cs=5p)
     - slew at least 2.0; slew_iref at least 2.0
     - 2.9121
     - 7.1234
     - 4.0166
     - 4.4817
     - 2.8968
   * - sns_down_mv (cs=5p)
     - 
     - -135.99
     - -186.41
     - -179.41
     - -183.01
     - -130.48
   * - sns_max (cs=5p)
     - 
     - 0.60052
     - 0.60052
     - 0.60063
     - 0.60065
     - 0.60044
   * - sns_min (cs=5p)
     - 
     - 0.46393
     - 0.41343
     - 0.42052
     - 0.41688
     - 0.46946
   * - sns_pre (cs=5p)
     - 
     - 0.59992
     - 0.59984
     - 0.59993
     - 0.59989
     - 0.59994
   * - sns_up_mv (cs=5p)
     - 
     - 0.5952
     - 0.6763
     - 0.6984
     - 0.7591
     - 0.4987
   * - step_v (cs=5p)
     - 
     - 0.28665
     - 0.52915
     - 0.52939
     - 0.52951
     - 0.2864
   * - t20 (cs=5p)
     - 
     - 1.0058e-05
     - 1.0047e-05
     - 1.0067e-05
     - 1.0058e-05
     - 1.0056e-05
   * - t20_ns (cs=5p)
     - 
     - 57.99
     - 47.48
     - 66.89
     - 58.24
     - 56.21
   * - t80 (cs=5p)
     - 
     - 1.0117e-05
     - 1.0092e-05
     - 1.0146e-05
     - 1.0129e-05
     - 1.0116e-05
   * - t80_ns (cs=5p)
     - 
     - 117.05
     - 92.05
     - 145.97
     - 129.13
     - 115.53
   * - vfinal (cs=5p)
     - 
     - 1.1885
     - 1.432
     - 1.4315
     - 1.4317
     - 1.1884
   * - vstart (cs=5p)
     - 
     - 0.90182
     - 0.90284
     - 0.90207
     - 0.90223
     - 0.90204
   * - settle_us (cs=5p iref=0.8u)
     - settling at most 2.0; settling_iref at most 2.0
     - 0.99622
     - 0.98256
     - 1.2845
     - 0.77925
     - 1.2268
   * - slew_v_per_us (cs=5p iref=0.8u)
     - slew at least 2.0; slew_iref at least 2.0
     - 2.7572
     - 6.7704
     - 3.8698
     - 4.3825
     - 2.7015
   * - sns_down_mv (cs=5p iref=0.8u)
     - 
     - -135.97
     - -186.45
     - -179.41
     - -183
     - -130.48
   * - sns_max (cs=5p iref=0.8u)
     - 
     - 0.60048
     - 0.60055
     - 0.60062
     - 0.60065
     - 0.60045
   * - sns_min (cs=5p iref=0.8u)
     - 
     - 0.4639
     - 0.41344
     - 0.4205
     - 0.41688
     - 0.46946
   * - sns_pre (cs=5p iref=0.8u)
     - 
     - 0.59986
     - 0.59989
     - 0.59991
     - 0.59989
     - 0.59994
   * - sns_up_mv (cs=5p iref=0.8u)
     - 
     - 0.6152
     - 0.6598
     - 0.7135
     - 0.7657
     - 0.5104
   * - step_v (cs=5p iref=0.8u)
     - 
     - 0.28656
     - 0.52877
     - 0.52913
     - 0.52919
     - 0.28627
   * - t20 (cs=5p iref=0.8u)
     - 
     - 1.0064e-05
     - 1.0053e-05
     - 1.0074e-05
     - 1.0064e-05
     - 1.0063e-05
   * - t20_ns (cs=5p iref=0.8u)
     - 
     - 64.5
     - 52.99
     - 73.85
     - 63.65
     - 62.52
   * - t80 (cs=5p iref=0.8u)
     - 
     - 1.0127e-05
     - 1.01e-05
     - 1.0156e-05
     - 1.0136e-05
     - 1.0126e-05
   * - t80_ns (cs=5p iref=0.8u)
     - 
     - 126.86
     - 99.85
     - 155.89
     - 136.1
     - 126.1
   * - vfinal (cs=5p iref=0.8u)
     - 
     - 1.1883
     - 1.4317
     - 1.4311
     - 1.4314
     - 1.1883
   * - vstart (cs=5p iref=0.8u)
     - 
     - 0.90173
     - 0.90293
     - 0.90202
     - 0.90223
     - 0.90203
   * - settle_us (cs=5p iref=1.2u)
     - settling at most 2.0; settling_iref at most 2.0
     - 0.61529
     - 0.45818
     - 0.75415
     - 0.6222
     - 0.88687
   * - slew_v_per_us (cs=5p iref=1.2u)
     - slew at least 2.0; slew_iref at least 2.0
     - 2.908
     - 7.3259
     - 4.0693
     - 4.519
     - 2.8495
   * - sns_down_mv (cs=5p iref=1.2u)
     - 
     - -135.98
     - -186.43
     - -179.38
     - -182.99
     - -130.45
   * - sns_max (cs=5p iref=1.2u)
     - 
     - 0.60049
     - 0.60056
     - 0.6006
     - 0.60064
     - 0.60042
   * - sns_min (cs=5p iref=1.2u)
     - 
     - 0.46391
     - 0.41344
     - 0.42052
     - 0.41688
     - 0.46947
   * - sns_pre (cs=5p iref=1.2u)
     - 
     - 0.59989
     - 0.59987
     - 0.5999
     - 0.59986
     - 0.59992
   * - sns_up_mv (cs=5p iref=1.2u)
     - 
     - 0.597
     - 0.6919
     - 0.7041
     - 0.7742
     - 0.5028
   * - step_v (cs=5p iref=1.2u)
     - 
     - 0.28682
     - 0.5293
     - 0.52962
     - 0.52978
     - 0.28647
   * - t20 (cs=5p iref=1.2u)
     - 
     - 1.0054e-05
     - 1.0044e-05
     - 1.0062e-05
     - 1.0055e-05
     - 1.0052e-05
   * - t20_ns (cs=5p iref=1.2u)
     - 
     - 53.75
     - 43.69
     - 62.26
     - 54.6
     - 52.24
   * - t80 (cs=5p iref=1.2u)
     - 
     - 1.0113e-05
     - 1.0087e-05
     - 1.014e-05
     - 1.0125e-05
     - 1.0113e-05
   * - t80_ns (cs=5p iref=1.2u)
     - 
     - 112.93
     - 87.04
     - 140.35
     - 124.94
     - 112.56
   * - vfinal (cs=5p iref=1.2u)
     - 
     - 1.1886
     - 1.4322
     - 1.4316
     - 1.432
     - 1.1885
   * - vstart (cs=5p iref=1.2u)
     - 
     - 0.90177
     - 0.90289
     - 0.90201
     - 0.90218
     - 0.90199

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
     - 111.53
     - 131.98
     - 131.46
     - 131.74
     - 111.56
   * - gain_error_pct
     - gain_error -2 to 2; gain_error_corners reported
     - -11.202
     - 13.135
     - 13.085
     - 13.104
     - -11.207
   * - inl_pct
     - nonlinearity at most 0.1
     - 0.0052725
     - 0.0090833
     - 0.018441
     - 0.013554
     - 0.0047933
   * - span_v
     - conversion 0.64 to 0.96
     - 0.71038
     - 0.90507
     - 0.90463
     - 0.90481
     - 0.71034
   * - vsample
     - 
     - 0.47809..1.1885
     - 0.52691..1.432
     - 0.52683..1.4315
     - 0.52693..1.4317
     - 0.47809..1.1884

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
     - 0.5007
     - 1.4998
     - 1.5025
     - 1.5003
     - 1.5006
   * - cmp_hi_trip_v
     - 
     - 0.9505
     - 0.9515
     - 0.9515
     - 0.9515
     - 0.9515
   * - cmp_lo_offset_mv
     - comparator_offset_lo reported
     - 0.50235
     - 0.5022
     - 0.5026
     - 0.50195
     - 0.5034
   * - cmp_lo_trip_v
     - 
     - 0.8505
     - 0.8505
     - 0.8505
     - 0.8505
     - 0.8505
   * - m_hi
     - 
     - -3.7857e-08..1.71
     - 1.075e-09..1.89
     - 1.3957e-08..1.71
     - -2.2804e-08..1.71
     - 2.0038e-08..1.89
   * - m_lo
     - 
     - 4.1944e-07..1.71
     - 1.2138e-08..1.89
     - 4.24e-08..1.71
     - 1.4937e-08..1.71
     - 2.2271e-08..1.89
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
     - 0.81081
     - 0.78654
     - 0.78635
     - 0.78651
     - 0.81079
   * - m_vob
     - 
     - 0.98842
     - 1.0128
     - 1.0126
     - 1.0127
     - 0.98839
   * - resolution_mv
     - 
     - 1.0035
     - 1.0014
     - 1.0038
     - 1.0011
     - 1.0034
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
     - 0.0667
     - 0.1657
     - 0.0493
   * - atest_off_mv
     - testmux_off at most 10
     - 3.6146e-05
     - 5.8632e-06
     - 0.00044025
     - 6.4109e-06
     - 0.00042578
   * - v_node
     - 
     - 0.59468..0.93416
     - 0.59975..0.97946
     - 0.59965..0.97919
     - 0.45628..0.97936
     - 0.59977..0.93108
   * - v_pin
     - 
     - 3.6146e-08..0.93406
     - 5.8632e-09..0.97944
     - 4.4025e-07..0.97914
     - 6.4109e-09..0.9792
     - 4.2578e-07..0.93112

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
     - 8.263e-06
     - 1.1817e-05
     - 1.0333e-05
     - 6.9656e-06
     - 1.1792e-05
   * - cmp_lo_max_v
     - comparator_idle_lo at most 0.1
     - 8.263e-06
     - 1.1817e-05
     - 1.0333e-05
     - 6.9656e-06
     - 1.1792e-05
   * - hi_max
     - 
     - 8.263e-06
     - 1.1817e-05
     - 1.0333e-05
     - 6.9656e-06
     - 1.1793e-05
   * - idd_ua
     - supply_current at most 20; supply_current_iref at most 20
     - 14.318
     - 14.542
     - 14.662
     - 13.65
     - 15.151
   * - isup
     - 
     - -1.4318e-05
     - -1.4542e-05
     - -1.4662e-05
     - -1.365e-05
     - -1.5151e-05
   * - lo_max
     - 
     - 8.263e-06
     - 1.1817e-05
     - 1.0333e-05
     - 6.9656e-06
     - 1.1793e-05
   * - cmp_hi_max_v (iref=1.2u)
     - comparator_idle_hi at most 0.1
     - 8.2761e-06
     - 1.1817e-05
     - 1.0334e-05
     - 6.9656e-06
     - 1.1756e-05
   * - cmp_lo_max_v (iref=1.2u)
     - comparator_idle_lo at most 0.1
     - 8.2761e-06
     - 1.1817e-05
     - 1.0334e-05
     - 6.9656e-06
     - 1.1756e-05
   * - hi_max (iref=1.2u)
     - 
     - 8.2761e-06
     - 1.1817e-05
     - 1.0334e-05
     - 6.9656e-06
     - 1.1756e-05
   * - idd_ua (iref=1.2u)
     - supply_current at most 20; supply_current_iref at most 20
     - 16.925
     - 17.214
     - 17.279
     - 16.205
     - 17.66
   * - isup (iref=1.2u)
     - 
     - -1.6925e-05
     - -1.7214e-05
     - -1.7279e-05
     - -1.6205e-05
     - -1.7661e-05
   * - lo_max (iref=1.2u)
     - 
     - 8.2761e-06
     - 1.1817e-05
     - 1.0334e-05
     - 6.9656e-06
     - 1.1756e-05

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
     - 0.0184408 % of 0.8 V (at most 0.1) at ff_hot_low_vdd; 5 values from 0.0047933 to 0.018441
   * - settling
     - met
     - 0.926444 us (at most 2) at ff_high_rc cs=5p; 10 values from 0.46955 to 0.92644
   * - slew
     - met
     - 2.89682 V/us (at least 2) at ff_high_rc cs=5p; 10 values from 2.8968 to 7.1313
   * - phase_margin
     - met
     - 67.7667 deg (at least 55) at ff_cold cs=1p; 10 values from 67.767 to 77.448
   * - supply_current
     - met
     - 15.151 uA (at most 20) at ff_high_rc; 5 values from 13.65 to 15.151
   * - gain_error
     - missed
     - 13.1346 % (at least -2, at most 2) at ff_cold; 5 values from -11.207 to 13.135, 5 outside
   * - conversion_tt
     - missed
     - 131.983 mV (at most 16) at ff_cold; 5 values from 111.53 to 131.98, 5 outside
   * - conversion
     - met
     - 0.905069 V (at least 0.64, at most 0.96) at ff_cold; 5 values from 0.71034 to 0.90507
   * - gain_error_corners
     - measured
     - -11.2019 % (no limit) at ss_hot; 5 values from -11.207 to 13.135
   * - ota_current_stretch
     - missed
     - 13.4267 uA (at most 6) at ff_high_rc; 5 values from 11.938 to 13.427, 5 outside
   * - testmux_read
     - met
     - 0.1657 mV (at most 1) at ss_low_rc; 5 values from 0.0411 to 0.1657
   * - testmux_off
     - met
     - 0.00044025 mV (at most 10) at ff_hot_low_vdd; 5 values from 5.8632e-06 to 0.00044025
   * - comparator_idle_hi
     - met
     - 1.18171e-05 V (at most 0.1) at ff_cold; 5 values from 6.9656e-06 to 1.1817e-05
   * - comparator_idle_lo
     - met
     - 1.18171e-05 V (at most 0.1) at ff_cold; 5 values from 6.9656e-06 to 1.1817e-05
   * - ota_x_headroom
     - met
     - 0.406461 V (at least 0.2) at ss_low_rc; 5 values from 0.40646 to 0.85732
   * - ota_y_headroom
     - met
     - 0.256568 V (at least 0.15) at ss_low_rc; 5 values from 0.25657 to 0.38521
   * - ota_gm
     - met
     - 212.679 uS (at least 200) at ff_hot_low_vdd; 5 values from 212.68 to 306.58
   * - ota_gain
     - met
     - 61.353 dB (at least 60) at ff_hot_low_vdd; 5 values from 61.353 to 65.944
   * - comparator_offset_hi
     - measured
     - 0.5007 mV (no limit) at ss_hot; 5 values from 0.5007 to 1.5025
   * - comparator_offset_lo
     - measured
     - 0.50235 mV (no limit) at ss_hot; 5 values from 0.50195 to 0.5034
   * - supply_current_iref
     - met
     - 17.6605 uA (at most 20) at ff_high_rc iref=1.2u; 5 values from 16.205 to 17.66
   * - settling_iref
     - met
     - 1.28454 us (at most 2) at ff_hot_low_vdd cs=5p iref=0.8u; 20 values from 0.44769 to 1.2845
   * - slew_iref
     - met
     - 2.70148 V/us (at least 2) at ff_high_rc cs=5p iref=0.8u; 20 values from 2.7015 to 7.4241
   * - phase_margin_iref
     - met
     - 64.2082 deg (at least 55) at ff_cold cs=1p iref=1.2u; 20 values from 64.208 to 79.167
