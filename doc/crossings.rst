.. ------------------------------------------------------------------------------
.. crossings.rst            written by scripts/crossings.py (make crossings)
.. ------------------------------------------------------------------------------

khucap corner crossings
=======================

The three corners of the specification pair slow devices with low supply,
cold and high RC, and fast devices with high supply, heat and low RC. The
crossings below combine the ranges of the specification in the other ways.
Each block's shortest bench and the supply-ripple bench are run once at
each of them.

1 Run
-----

The figures were made by ``make crossings`` on commit f215e67, which ran
``signoff sim build/crossings.toml ota_dc loop settling linearity comparator testmux power psr --corner
ss_hot,ff_cold,ff_hot_low_vdd,ss_low_rc,ff_high_rc --samples 0`` in 1790 s of wall time, on the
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
     - -108.89
     - -112.23
     - -107.99
     - -109.29
     - -108.07
   * - pm_deg (cs=1p)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 71.106
     - 67.769
     - 72.013
     - 70.706
     - 71.931
   * - dc_gain_db (cs=1p gap=1 iref=0.8u)
     - 
     - 57.238
     - 56.659
     - 55.57
     - 55.483
     - 57.43
   * - fc (cs=1p gap=1 iref=0.8u)
     - 
     - 6.6336e+05
     - 9.6796e+05
     - 6.9735e+05
     - 7.8996e+05
     - 7.258e+05
   * - fc_mhz (cs=1p gap=1 iref=0.8u)
     - 
     - 0.66336
     - 0.96796
     - 0.69735
     - 0.78995
     - 0.7258
   * - loop_gain_db (cs=1p gap=1 iref=0.8u)
     - 
     - 57.239
     - 56.659
     - 55.57
     - 55.483
     - 57.43
   * - phc (cs=1p gap=1 iref=0.8u)
     - 
     - -106.16
     - -108.78
     - -105.73
     - -106.35
     - -106.38
   * - pm_deg (cs=1p gap=1 iref=0.8u)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 73.836
     - 71.225
     - 74.265
     - 73.65
     - 73.623
   * - dc_gain_db (cs=1p gap=1 iref=1.2u)
     - 
     - 59.633
     - 59.445
     - 57.565
     - 58.234
     - 58.515
   * - fc (cs=1p gap=1 iref=1.2u)
     - 
     - 1.1305e+06
     - 1.6981e+06
     - 1.1319e+06
     - 1.3991e+06
     - 1.0406e+06
   * - fc_mhz (cs=1p gap=1 iref=1.2u)
     - 
     - 1.1305
     - 1.6981
     - 1.1319
     - 1.3991
     - 1.0406
   * - loop_gain_db (cs=1p gap=1 iref=1.2u)
     - 
     - 59.633
     - 59.445
     - 57.565
     - 58.234
     - 58.515
   * - phc (cs=1p gap=1 iref=1.2u)
     - 
     - -111.77
     - -116.07
     - -109.92
     - -112.79
     - -108.09
   * - pm_deg (cs=1p gap=1 iref=1.2u)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 68.23
     - 63.934
     - 70.076
     - 67.206
     - 71.906
   * - dc_gain_db (cs=1p gap=1 iref=1u)
     - 
     - 58.598
     - 58.188
     - 56.77
     - 56.981
     - 58.408
   * - fc (cs=1p gap=1 iref=1u)
     - 
     - 8.951e+05
     - 1.3208e+06
     - 9.2227e+05
     - 1.0824e+06
     - 9.249e+05
   * - fc_mhz (cs=1p gap=1 iref=1u)
     - 
     - 0.8951
     - 1.3208
     - 0.92227
     - 1.0824
     - 0.9249
   * - loop_gain_db (cs=1p gap=1 iref=1u)
     - 
     - 58.598
     - 58.188
     - 56.77
     - 56.981
     - 58.408
   * - phc (cs=1p gap=1 iref=1u)
     - 
     - -109.13
     - -112.48
     - -108.16
     - -109.57
     - -108.24
   * - pm_deg (cs=1p gap=1 iref=1u)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 70.87
     - 67.522
     - 71.836
     - 70.433
     - 71.755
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
     - -106.21
   * - pm_deg (cs=1p iref=0.8u)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 74.034
     - 71.448
     - 74.423
     - 73.882
     - 73.786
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
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 68.5
     - 64.211
     - 70.269
     - 67.513
     - 72.081
   * - dc_gain_db (cs=5p)
     - 
     - 54.843
     - 54.896
     - 52.461
     - 53.155
     - 55.458
   * - fc (cs=5p)
     - 
     - 6.5827e+05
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
     - -104
     - -105.7
     - -102.52
     - -103.55
     - -103.37
   * - pm_deg (cs=5p)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 75.996
     - 74.303
     - 77.476
     - 76.449
     - 76.63
   * - dc_gain_db (cs=5p gap=1 iref=0.8u)
     - 
     - 54.687
     - 53.615
     - 52.528
     - 52.44
     - 54.878
   * - fc (cs=5p gap=1 iref=0.8u)
     - 
     - 4.8486e+05
     - 6.6896e+05
     - 4.8092e+05
     - 5.452e+05
     - 5.3021e+05
   * - fc_mhz (cs=5p gap=1 iref=0.8u)
     - 
     - 0.48486
     - 0.66896
     - 0.48092
     - 0.5452
     - 0.53021
   * - loop_gain_db (cs=5p gap=1 iref=0.8u)
     - 
     - 54.687
     - 53.615
     - 52.528
     - 52.44
     - 54.878
   * - phc (cs=5p gap=1 iref=0.8u)
     - 
     - -101.65
     - -102.83
     - -100.68
     - -101.06
     - -101.85
   * - pm_deg (cs=5p gap=1 iref=0.8u)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 78.351
     - 77.169
     - 79.317
     - 78.942
     - 78.148
   * - dc_gain_db (cs=5p gap=1 iref=1.2u)
     - 
     - 57.083
     - 56.403
     - 54.523
     - 55.192
     - 55.964
   * - fc (cs=5p gap=1 iref=1.2u)
     - 
     - 8.3036e+05
     - 1.1837e+06
     - 7.8381e+05
     - 9.719e+05
     - 7.6156e+05
   * - fc_mhz (cs=5p gap=1 iref=1.2u)
     - 
     - 0.83036
     - 1.1838
     - 0.78381
     - 0.9719
     - 0.76157
   * - loop_gain_db (cs=5p gap=1 iref=1.2u)
     - 
     - 57.083
     - 56.403
     - 54.523
     - 55.192
     - 55.964
   * - phc (cs=5p gap=1 iref=1.2u)
     - 
     - -105.77
     - -108.01
     - -103.59
     - -105.52
     - -103.11
   * - pm_deg (cs=5p gap=1 iref=1.2u)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 74.235
     - 71.993
     - 76.412
     - 74.477
     - 76.894
   * - dc_gain_db (cs=5p gap=1 iref=1u)
     - 
     - 56.047
     - 55.145
     - 53.728
     - 53.939
     - 55.856
   * - fc (cs=5p gap=1 iref=1u)
     - 
     - 6.5589e+05
     - 9.1695e+05
     - 6.3734e+05
     - 7.4888e+05
     - 6.7688e+05
   * - fc_mhz (cs=5p gap=1 iref=1u)
     - 
     - 0.65589
     - 0.91695
     - 0.63734
     - 0.74888
     - 0.67688
   * - loop_gain_db (cs=5p gap=1 iref=1u)
     - 
     - 56.047
     - 55.145
     - 53.728
     - 53.939
     - 55.856
   * - phc (cs=5p gap=1 iref=1u)
     - 
     - -103.82
     - -105.45
     - -102.36
     - -103.27
     - -103.23
   * - pm_deg (cs=5p gap=1 iref=1u)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 76.177
     - 74.55
     - 77.635
     - 76.729
     - 76.77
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
     - -101.79
     - -103.04
     - -100.81
     - -101.28
     - -101.98
   * - pm_deg (cs=5p iref=0.8u)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 78.206
     - 76.963
     - 79.189
     - 78.721
     - 78.025
   * - dc_gain_db (cs=5p iref=1.2u)
     - 
     - 55.791
     - 56.131
     - 53.177
     - 54.344
     - 55.542
   * - fc (cs=5p iref=1.2u)
     - 
     - 8.3298e+05
     - 1.1907e+06
     - 7.8625e+05
     - 9.7709e+05
     - 7.6469e+05
   * - fc_mhz (cs=5p iref=1.2u)
     - 
     - 0.83298
     - 1.1907
     - 0.78625
     - 0.97709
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
     - -105.98
     - -108.3
     - -103.77
     - -105.86
     - -103.25
   * - pm_deg (cs=5p iref=1.2u)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 74.018
     - 71.702
     - 76.228
     - 74.137
     - 76.751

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
   * - plate_overlap (cs=1p)
     - plate_overlap at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - settle_us (cs=1p)
     - settling at most 2.0; settling_iref at most 2.0
     - 0.68243
     - 0.47161
     - 0.68125
     - 0.51858
     - 0.66757
   * - slew_v_per_us (cs=1p)
     - slew at least 2.0; slew_iref at least 2.0
     - 3.5413
     - 7.1228
     - 4.4493
     - 4.6541
     - 4.8346
   * - sns_down_mv (cs=1p)
     - sns_excursion_down at least -178; sns_excursion_down_cold at least -178
     - -27.258
     - -26.173
     - -21.601
     - -31.192
     - -17.619
   * - sns_max (cs=1p)
     - 
     - 0.77903
     - 0.75162
     - 0.75156
     - 0.7515
     - 0.7791
   * - sns_min (cs=1p)
     - 
     - 0.5726
     - 0.5737
     - 0.57821
     - 0.56868
     - 0.58222
   * - sns_pre (cs=1p)
     - 
     - 0.59985
     - 0.59988
     - 0.59981
     - 0.59987
     - 0.59984
   * - sns_up_mv (cs=1p)
     - sns_excursion_up at most 180
     - 179.18
     - 151.74
     - 151.75
     - 151.63
     - 179.26
   * - step_v (cs=1p)
     - 
     - -0.4216
     - -0.37288
     - -0.37277
     - -0.3728
     - -0.42158
   * - t20 (cs=1p)
     - 
     - 1.0078e-05
     - 1.0048e-05
     - 1.0063e-05
     - 1.0059e-05
     - 1.0067e-05
   * - t20_ns (cs=1p)
     - 
     - 77.88
     - 48
     - 63.5
     - 59.16
     - 66.76
   * - t80 (cs=1p)
     - 
     - 1.0149e-05
     - 1.0079e-05
     - 1.0114e-05
     - 1.0107e-05
     - 1.0119e-05
   * - t80_ns (cs=1p)
     - 
     - 149.31
     - 79.41
     - 113.77
     - 107.22
     - 119.08
   * - vfinal (cs=1p)
     - 
     - 0.47809
     - 0.52691
     - 0.52683
     - 0.52693
     - 0.47809
   * - vstart (cs=1p)
     - 
     - 0.89969
     - 0.8998
     - 0.8996
     - 0.89973
     - 0.89967
   * - plate_overlap (cs=1p iref=0.8u)
     - plate_overlap at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - settle_us (cs=1p iref=0.8u)
     - settling at most 2.0; settling_iref at most 2.0
     - 1.011
     - 0.44962
     - 0.97068
     - 0.83122
     - 0.89939
   * - slew_v_per_us (cs=1p iref=0.8u)
     - slew at least 2.0; slew_iref at least 2.0
     - 3.4775
     - 6.6902
     - 4.2584
     - 4.5149
     - 4.6114
   * - sns_down_mv (cs=1p iref=0.8u)
     - sns_excursion_down at least -178; sns_excursion_down_cold at least -178
     - -27.284
     - -26.203
     - -21.612
     - -31.181
     - -17.623
   * - sns_max (cs=1p iref=0.8u)
     - 
     - 0.77907
     - 0.75166
     - 0.75157
     - 0.75152
     - 0.77913
   * - sns_min (cs=1p iref=0.8u)
     - 
     - 0.57252
     - 0.57363
     - 0.57816
     - 0.56863
     - 0.58218
   * - sns_pre (cs=1p iref=0.8u)
     - 
     - 0.59981
     - 0.59983
     - 0.59977
     - 0.59981
     - 0.5998
   * - sns_up_mv (cs=1p iref=0.8u)
     - sns_excursion_up at most 180
     - 179.26
     - 151.82
     - 151.8
     - 151.71
     - 179.33
   * - step_v (cs=1p iref=0.8u)
     - 
     - -0.42147
     - -0.37276
     - -0.37268
     - -0.37263
     - -0.42149
   * - t20 (cs=1p iref=0.8u)
     - 
     - 1.0085e-05
     - 1.0053e-05
     - 1.007e-05
     - 1.0065e-05
     - 1.0074e-05
   * - t20_ns (cs=1p iref=0.8u)
     - 
     - 84.99
     - 53.47
     - 70.21
     - 64.69
     - 74.15
   * - t80 (cs=1p iref=0.8u)
     - 
     - 1.0158e-05
     - 1.0087e-05
     - 1.0123e-05
     - 1.0114e-05
     - 1.0129e-05
   * - t80_ns (cs=1p iref=0.8u)
     - 
     - 157.71
     - 86.9
     - 122.72
     - 114.21
     - 128.99
   * - vfinal (cs=1p iref=0.8u)
     - 
     - 0.4781
     - 0.52692
     - 0.52681
     - 0.52695
     - 0.47809
   * - vstart (cs=1p iref=0.8u)
     - 
     - 0.89957
     - 0.89968
     - 0.89949
     - 0.89958
     - 0.89958
   * - plate_overlap (cs=1p iref=1.2u)
     - plate_overlap at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - settle_us (cs=1p iref=1.2u)
     - settling at most 2.0; settling_iref at most 2.0
     - 0.508
     - 0.502
     - 0.52902
     - 0.51516
     - 0.61838
   * - slew_v_per_us (cs=1p iref=1.2u)
     - slew at least 2.0; slew_iref at least 2.0
     - 3.572
     - 7.4094
     - 4.5476
     - 4.7191
     - 4.9667
   * - sns_down_mv (cs=1p iref=1.2u)
     - sns_excursion_down at least -178; sns_excursion_down_cold at least -178
     - -27.245
     - -26.162
     - -21.599
     - -31.171
     - -17.588
   * - sns_max (cs=1p iref=1.2u)
     - 
     - 0.77897
     - 0.75153
     - 0.75152
     - 0.75143
     - 0.77903
   * - sns_min (cs=1p iref=1.2u)
     - 
     - 0.57264
     - 0.57373
     - 0.57824
     - 0.56872
     - 0.58226
   * - sns_pre (cs=1p iref=1.2u)
     - 
     - 0.59988
     - 0.5999
     - 0.59984
     - 0.59989
     - 0.59984
   * - sns_up_mv (cs=1p iref=1.2u)
     - sns_excursion_up at most 180
     - 179.09
     - 151.64
     - 151.68
     - 151.54
     - 179.19
   * - step_v (cs=1p iref=1.2u)
     - 
     - -0.42167
     - -0.37294
     - -0.37283
     - -0.37289
     - -0.42159
   * - t20 (cs=1p iref=1.2u)
     - 
     - 1.0073e-05
     - 1.0044e-05
     - 1.0059e-05
     - 1.0055e-05
     - 1.0062e-05
   * - t20_ns (cs=1p iref=1.2u)
     - 
     - 73.09
     - 44.19
     - 58.9
     - 55.38
     - 61.66
   * - t80 (cs=1p iref=1.2u)
     - 
     - 1.0144e-05
     - 1.0074e-05
     - 1.0108e-05
     - 1.0103e-05
     - 1.0113e-05
   * - t80_ns (cs=1p iref=1.2u)
     - 
     - 143.92
     - 74.39
     - 108.09
     - 102.79
     - 112.59
   * - vfinal (cs=1p iref=1.2u)
     - 
     - 0.47809
     - 0.52691
     - 0.52683
     - 0.52691
     - 0.4781
   * - vstart (cs=1p iref=1.2u)
     - 
     - 0.89976
     - 0.89984
     - 0.89967
     - 0.8998
     - 0.8997
   * - plate_overlap (cs=5p)
     - plate_overlap at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - settle_us (cs=5p)
     - settling at most 2.0; settling_iref at most 2.0
     - 0.69544
     - 0.68056
     - 0.92252
     - 0.76278
     - 0.93403
   * - slew_v_per_us (cs=5p)
     - slew at least 2.0; slew_iref at least 2.0
     - 2.9181
     - 7.1302
     - 4.0196
     - 4.4838
     - 2.9161
   * - sns_down_mv (cs=5p)
     - sns_excursion_down at least -178; sns_excursion_down_cold at least -178
     - -115.93
     - -174.6
     - -165.23
     - -168.94
     - -114.33
   * - sns_max (cs=5p)
     - 
     - 0.60008
     - 0.60011
     - 0.60028
     - 0.59997
     - 0.60918
   * - sns_min (cs=5p)
     - 
     - 0.48392
     - 0.42526
     - 0.43458
     - 0.4309
     - 0.4855
   * - sns_pre (cs=5p)
     - 
     - 0.59985
     - 0.59986
     - 0.59981
     - 0.59985
     - 0.59983
   * - sns_up_mv (cs=5p)
     - sns_excursion_up at most 180
     - 0.2324
     - 0.2461
     - 0.4653
     - 0.1193
     - 9.3495
   * - step_v (cs=5p)
     - 
     - 0.28894
     - 0.53239
     - 0.53206
     - 0.53223
     - 0.28893
   * - t20 (cs=5p)
     - 
     - 1.0063e-05
     - 1.005e-05
     - 1.007e-05
     - 1.0063e-05
     - 1.0059e-05
   * - t20_ns (cs=5p)
     - 
     - 62.99
     - 50.16
     - 70.49
     - 62.63
     - 59.44
   * - t80 (cs=5p)
     - 
     - 1.0122e-05
     - 1.0095e-05
     - 1.015e-05
     - 1.0134e-05
     - 1.0119e-05
   * - t80_ns (cs=5p)
     - 
     - 122.4
     - 94.96
     - 149.91
     - 133.85
     - 118.89
   * - vfinal (cs=5p)
     - 
     - 1.1885
     - 1.432
     - 1.4315
     - 1.4317
     - 1.1884
   * - vstart (cs=5p)
     - 
     - 0.89953
     - 0.89959
     - 0.8994
     - 0.8995
     - 0.8995
   * - plate_overlap (cs=5p iref=0.8u)
     - plate_overlap at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - settle_us (cs=5p iref=0.8u)
     - settling at most 2.0; settling_iref at most 2.0
     - 1.011
     - 0.98074
     - 1.291
     - 0.75803
     - 1.231
   * - slew_v_per_us (cs=5p iref=0.8u)
     - slew at least 2.0; slew_iref at least 2.0
     - 2.7652
     - 6.7807
     - 3.8736
     - 4.3853
     - 2.7202
   * - sns_down_mv (cs=5p iref=0.8u)
     - sns_excursion_down at least -178; sns_excursion_down_cold at least -178
     - -115.95
     - -174.6
     - -165.25
     - -168.94
     - -114.34
   * - sns_max (cs=5p iref=0.8u)
     - 
     - 0.60004
     - 0.60006
     - 0.60025
     - 0.59992
     - 0.60916
   * - sns_min (cs=5p iref=0.8u)
     - 
     - 0.48386
     - 0.42521
     - 0.43454
     - 0.43086
     - 0.48546
   * - sns_pre (cs=5p iref=0.8u)
     - 
     - 0.59981
     - 0.59981
     - 0.59979
     - 0.5998
     - 0.5998
   * - sns_up_mv (cs=5p iref=0.8u)
     - sns_excursion_up at most 180
     - 0.2322
     - 0.2476
     - 0.4647
     - 0.1197
     - 9.3629
   * - step_v (cs=5p iref=0.8u)
     - 
     - 0.28887
     - 0.53228
     - 0.53185
     - 0.53209
     - 0.28889
   * - t20 (cs=5p iref=0.8u)
     - 
     - 1.007e-05
     - 1.0056e-05
     - 1.0077e-05
     - 1.0068e-05
     - 1.0066e-05
   * - t20_ns (cs=5p iref=0.8u)
     - 
     - 69.58
     - 55.65
     - 77.49
     - 68.06
     - 65.78
   * - t80 (cs=5p iref=0.8u)
     - 
     - 1.0132e-05
     - 1.0103e-05
     - 1.016e-05
     - 1.0141e-05
     - 1.013e-05
   * - t80_ns (cs=5p iref=0.8u)
     - 
     - 132.26
     - 102.75
     - 159.87
     - 140.86
     - 129.5
   * - vfinal (cs=5p iref=0.8u)
     - 
     - 1.1883
     - 1.4317
     - 1.4311
     - 1.4314
     - 1.1883
   * - vstart (cs=5p iref=0.8u)
     - 
     - 0.89942
     - 0.89941
     - 0.8993
     - 0.89933
     - 0.89941
   * - plate_overlap (cs=5p iref=1.2u)
     - plate_overlap at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - settle_us (cs=5p iref=1.2u)
     - settling at most 2.0; settling_iref at most 2.0
     - 0.616
     - 0.46146
     - 0.7576
     - 0.62627
     - 0.88709
   * - slew_v_per_us (cs=5p iref=1.2u)
     - slew at least 2.0; slew_iref at least 2.0
     - 2.9135
     - 7.3293
     - 4.0721
     - 4.5208
     - 2.873
   * - sns_down_mv (cs=5p iref=1.2u)
     - sns_excursion_down at least -178; sns_excursion_down_cold at least -178
     - -115.93
     - -174.6
     - -165.22
     - -168.94
     - -114.31
   * - sns_max (cs=5p iref=1.2u)
     - 
     - 0.6001
     - 0.60014
     - 0.6003
     - 0.6
     - 0.60918
   * - sns_min (cs=5p iref=1.2u)
     - 
     - 0.48394
     - 0.42529
     - 0.43462
     - 0.43094
     - 0.48552
   * - sns_pre (cs=5p iref=1.2u)
     - 
     - 0.59987
     - 0.59989
     - 0.59983
     - 0.59988
     - 0.59984
   * - sns_up_mv (cs=5p iref=1.2u)
     - sns_excursion_up at most 180
     - 0.2321
     - 0.2447
     - 0.4654
     - 0.1182
     - 9.3454
   * - step_v (cs=5p iref=1.2u)
     - 
     - 0.28897
     - 0.53247
     - 0.53216
     - 0.53233
     - 0.28893
   * - t20 (cs=5p iref=1.2u)
     - 
     - 1.0059e-05
     - 1.0046e-05
     - 1.0066e-05
     - 1.0059e-05
     - 1.0055e-05
   * - t20_ns (cs=5p iref=1.2u)
     - 
     - 58.74
     - 46.34
     - 65.84
     - 58.98
     - 55.47
   * - t80 (cs=5p iref=1.2u)
     - 
     - 1.0118e-05
     - 1.009e-05
     - 1.0144e-05
     - 1.013e-05
     - 1.0116e-05
   * - t80_ns (cs=5p iref=1.2u)
     - 
     - 118.25
     - 89.93
     - 144.25
     - 129.63
     - 115.81
   * - vfinal (cs=5p iref=1.2u)
     - 
     - 1.1886
     - 1.4322
     - 1.4316
     - 1.432
     - 1.1885
   * - vstart (cs=5p iref=1.2u)
     - 
     - 0.89962
     - 0.89971
     - 0.89947
     - 0.89963
     - 0.89954
   * - plate_overlap (cs=5p temp=-20)
     - plate_overlap at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - settle_us (cs=5p temp=-20)
     - settling at most 2.0; settling_iref at most 2.0
     - 0.77093
     - 0.68056
     - 0.72197
     - 0.76278
     - 0.57864
   * - slew_v_per_us (cs=5p temp=-20)
     - slew at least 2.0; slew_iref at least 2.0
     - 3.3112
     - 7.1302
     - 4.9366
     - 4.4838
     - 5.2848
   * - sns_down_mv (cs=5p temp=-20)
     - sns_excursion_down at least -178; sns_excursion_down_cold at least -178
     - -118.88
     - -174.6
     - -175.11
     - -168.94
     - -125.36
   * - sns_max (cs=5p temp=-20)
     - 
     - 0.59998
     - 0.60011
     - 0.60012
     - 0.59997
     - 0.60525
   * - sns_min (cs=5p temp=-20)
     - 
     - 0.48099
     - 0.42526
     - 0.42474
     - 0.4309
     - 0.47452
   * - sns_pre (cs=5p temp=-20)
     - 
     - 0.59987
     - 0.59986
     - 0.59985
     - 0.59985
     - 0.59989
   * - sns_up_mv (cs=5p temp=-20)
     - sns_excursion_up at most 180
     - 0.1044
     - 0.2461
     - 0.2699
     - 0.1193
     - 5.3598
   * - step_v (cs=5p temp=-20)
     - 
     - 0.28896
     - 0.53239
     - 0.53225
     - 0.53223
     - 0.28899
   * - t20 (cs=5p temp=-20)
     - 
     - 1.0054e-05
     - 1.005e-05
     - 1.0058e-05
     - 1.0063e-05
     - 1.0044e-05
   * - t20_ns (cs=5p temp=-20)
     - 
     - 53.95
     - 50.16
     - 58.18
     - 62.63
     - 44.03
   * - t80 (cs=5p temp=-20)
     - 
     - 1.0106e-05
     - 1.0095e-05
     - 1.0123e-05
     - 1.0134e-05
     - 1.0077e-05
   * - t80_ns (cs=5p temp=-20)
     - 
     - 106.31
     - 94.96
     - 122.87
     - 133.85
     - 76.84
   * - vfinal (cs=5p temp=-20)
     - 
     - 1.1886
     - 1.432
     - 1.4318
     - 1.4317
     - 1.1887
   * - vstart (cs=5p temp=-20)
     - 
     - 0.89962
     - 0.89959
     - 0.89953
     - 0.8995
     - 0.8997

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
     - 131.45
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
     - nonlinearity at most 0.1; nonlinearity_fast at most 0.1
     - 0.0052725
     - 0.0090833
     - 0.018496
     - 0.013554
     - 0.0047911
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
   * - conv_error_mv (fs=400k)
     - conversion_tt at most 16
     - 111.49
     - 131.98
     - 131.39
     - 131.75
     - 111.6
   * - gain_error_pct (fs=400k)
     - gain_error -2 to 2; gain_error_corners reported
     - -11.198
     - 13.135
     - 13.079
     - 13.106
     - -11.21
   * - inl_pct (fs=400k)
     - nonlinearity at most 0.1; nonlinearity_fast at most 0.1
     - 0.0036583
     - 0.0089639
     - 0.021126
     - 0.012879
     - 0.0057717
   * - span_v (fs=400k)
     - conversion 0.64 to 0.96
     - 0.71042
     - 0.90507
     - 0.90457
     - 0.90482
     - 0.71031
   * - vsample (fs=400k)
     - 
     - 0.47809..1.1885
     - 0.52691..1.432
     - 0.52682..1.4314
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
     - 0.5008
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
     - 0.50335
   * - cmp_lo_trip_v
     - 
     - 0.8505
     - 0.8505
     - 0.8505
     - 0.8505
     - 0.8505
   * - m_hi
     - 
     - -1.6535e-07..1.71
     - 2.5453e-09..1.89
     - 3.2381e-08..1.71
     - -1.455e-07..1.71
     - 2.0219e-08..1.89
   * - m_lo
     - 
     - -1.4658e-07..1.71
     - 3.9334e-09..1.89
     - 4.9695e-08..1.71
     - 7.5291e-08..1.71
     - 3.7146e-08..1.89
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
     - 1.0035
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
     - 1.0094e-06
     - 1.0796e-06
     - 1.1261e-06
     - 9.4976e-07
     - 1.2548e-06
   * - cmp_lo_max_v
     - comparator_idle_lo at most 0.1
     - 1.0094e-06
     - 1.0796e-06
     - 1.1261e-06
     - 9.4976e-07
     - 1.2548e-06
   * - energy_pj
     - energy reported; energy_fast reported
     - 492.41
     - 553.84
     - 504.24
     - 470.14
     - 575.49
   * - hi_max
     - 
     - 1.0094e-06
     - 1.0796e-06
     - 1.1261e-06
     - 9.4976e-07
     - 1.2548e-06
   * - idd_ua
     - supply_current at most 20; supply_current_iref at most 20; supply_current_fast reported
     - 14.398
     - 14.652
     - 14.744
     - 13.747
     - 15.225
   * - isup
     - 
     - -1.4398e-05
     - -1.4652e-05
     - -1.4744e-05
     - -1.3747e-05
     - -1.5225e-05
   * - lo_max
     - 
     - 1.0094e-06
     - 1.0796e-06
     - 1.1261e-06
     - 9.4976e-07
     - 1.2548e-06
   * - cmp_hi_max_v (fs=400k)
     - comparator_idle_hi at most 0.1
     - 1.0182e-06
     - 1.1282e-06
     - 1.1466e-06
     - 9.6199e-07
     - 1.2401e-06
   * - cmp_lo_max_v (fs=400k)
     - comparator_idle_lo at most 0.1
     - 1.0182e-06
     - 1.1282e-06
     - 1.1466e-06
     - 9.6199e-07
     - 1.2401e-06
   * - energy_pj (fs=400k)
     - energy reported; energy_fast reported
     - 65.095
     - 73.969
     - 66.063
     - 62.452
     - 75.746
   * - hi_max (fs=400k)
     - 
     - 1.0182e-06
     - 1.1282e-06
     - 1.1466e-06
     - 9.6199e-07
     - 1.2401e-06
   * - idd_ua (fs=400k)
     - supply_current at most 20; supply_current_iref at most 20; supply_current_fast reported
     - 15.227
     - 15.655
     - 15.453
     - 14.609
     - 16.031
   * - isup (fs=400k)
     - 
     - -1.5227e-05
     - -1.5655e-05
     - -1.5453e-05
     - -1.4609e-05
     - -1.6031e-05
   * - lo_max (fs=400k)
     - 
     - 1.0182e-06
     - 1.1282e-06
     - 1.1466e-06
     - 9.6199e-07
     - 1.2401e-06
   * - cmp_hi_max_v (iref=1.2u)
     - comparator_idle_hi at most 0.1
     - 1.0094e-06
     - 1.0796e-06
     - 1.1261e-06
     - 9.4976e-07
     - 1.2548e-06
   * - cmp_lo_max_v (iref=1.2u)
     - comparator_idle_lo at most 0.1
     - 1.0094e-06
     - 1.0796e-06
     - 1.1261e-06
     - 9.4976e-07
     - 1.2548e-06
   * - energy_pj (iref=1.2u)
     - energy reported; energy_fast reported
     - 581.73
     - 655.38
     - 593.85
     - 557.86
     - 670.22
   * - hi_max (iref=1.2u)
     - 
     - 1.0094e-06
     - 1.0796e-06
     - 1.1261e-06
     - 9.4976e-07
     - 1.2548e-06
   * - idd_ua (iref=1.2u)
     - supply_current at most 20; supply_current_iref at most 20; supply_current_fast reported
     - 17.01
     - 17.338
     - 17.364
     - 16.312
     - 17.731
   * - isup (iref=1.2u)
     - 
     - -1.701e-05
     - -1.7338e-05
     - -1.7364e-05
     - -1.6312e-05
     - -1.7731e-05
   * - lo_max (iref=1.2u)
     - 
     - 1.0094e-06
     - 1.0796e-06
     - 1.1261e-06
     - 9.4976e-07
     - 1.2548e-06

2.8 Supply ripple, ``psr``
~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of ``psr`` are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Rows and limits
     - ss_hot
     - ff_cold
     - ff_hot_low_vdd
     - ss_low_rc
     - ff_high_rc
   * - error_1meg_mv
     - 
     - 0.026012
     - 0.075882
     - 0.044225
     - 0.033327
     - 0.047834
   * - error_50k_mv
     - 
     - 0.086973
     - 0.154
     - 0.12192
     - 0.12251
     - 0.11969
   * - error_mv
     - psr_ripple at most 0.2
     - 0.086973
     - 0.154
     - 0.12192
     - 0.12251
     - 0.11969
   * - g1m
     - 
     - -51.809
     - -52.031
     - -50.514
     - -51.12
     - -51.487
   * - g50
     - 
     - -58.242
     - -52.886
     - -55.041
     - -55.297
     - -55.421
   * - gain_1meg_db
     - 
     - -51.809
     - -52.031
     - -50.514
     - -51.12
     - -51.487
   * - gain_db
     - psr_gain at most -50
     - -58.242
     - -52.886
     - -55.041
     - -55.297
     - -55.421
   * - phase_1meg_deg
     - 
     - 72.674
     - 120.53
     - -46.839
     - 28.878
     - 114.24
   * - phase_50k_deg
     - 
     - 129.8
     - 127.78
     - 127.18
     - 129.91
     - 123.46
   * - rectified_1meg_mv
     - 
     - 0.0015
     - -0.0003
     - 0.00015
     - 0.00175
     - -0.00095
   * - rectified_50k_mv
     - 
     - -0.00035
     - -0.0004
     - -0.0003
     - -0.00055
     - -0.00025
   * - vout_quiet_v
     - 
     - 0.83335
     - 0.97957
     - 0.97934
     - 0.97949
     - 0.83333
   * - vs
     - 
     - 0.83328..0.8334
     - 0.97944..0.97966
     - 0.97924..0.97941
     - 0.9794..0.97957
     - 0.83323..0.83339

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
     - 0.0184964 % of 0.8 V (at most 0.1) at ff_hot_low_vdd; 5 values from 0.0047911 to 0.018496
   * - settling
     - met
     - 0.934034 us (at most 2) at ff_high_rc cs=5p; 10 values from 0.47161 to 0.93403
   * - slew
     - met
     - 2.91606 V/us (at least 2) at ff_high_rc cs=5p; 10 values from 2.9161 to 7.1302
   * - phase_margin
     - met
     - 67.7686 deg (at least 55) at ff_cold cs=1p; 10 values from 67.769 to 77.476
   * - supply_current
     - met
     - 15.2247 uA (at most 20) at ff_high_rc; 5 values from 13.747 to 15.225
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
     - 1.25482e-06 V (at most 0.1) at ff_high_rc; 5 values from 9.4976e-07 to 1.2548e-06
   * - comparator_idle_lo
     - met
     - 1.25482e-06 V (at most 0.1) at ff_high_rc; 5 values from 9.4976e-07 to 1.2548e-06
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
     - 0.5008 mV (no limit) at ss_hot; 5 values from 0.5008 to 1.5025
   * - comparator_offset_lo
     - measured
     - 0.50235 mV (no limit) at ss_hot; 5 values from 0.50195 to 0.50335
   * - psr_ripple
     - met
     - 0.153999 mV (at most 0.2) at ff_cold; 5 values from 0.086973 to 0.154
   * - psr_gain
     - met
     - -52.8865 dB (at most -50) at ff_cold; 5 values from -58.242 to -52.886
   * - supply_current_iref
     - met
     - 17.7307 uA (at most 20) at ff_high_rc iref=1.2u; 5 values from 16.312 to 17.731
   * - settling_iref
     - met
     - 1.29096 us (at most 2) at ff_hot_low_vdd cs=5p iref=0.8u; 20 values from 0.44962 to 1.291
   * - slew_iref
     - met
     - 2.72024 V/us (at least 2) at ff_high_rc cs=5p iref=0.8u; 20 values from 2.7202 to 7.4094
   * - phase_margin_iref
     - met
     - 64.2107 deg (at least 55) at ff_cold cs=1p iref=1.2u; 20 values from 64.211 to 79.189
   * - nonlinearity_fast
     - met
     - 0.0211256 % of 0.8 V (at most 0.1) at ff_hot_low_vdd fs=400k; 5 values from 0.0036583 to 0.021126
   * - supply_current_fast
     - measured
     - 15.2269 uA (no limit) at ss_hot fs=400k; 5 values from 14.609 to 16.031
   * - energy
     - measured
     - 492.409 pJ (no limit) at ss_hot; 5 values from 470.14 to 575.49
   * - energy_fast
     - measured
     - 65.0952 pJ (no limit) at ss_hot fs=400k; 5 values from 62.452 to 75.746
   * - phase_margin_gap
     - met
     - 63.9335 deg (at least 55) at ff_cold cs=1p gap=1 iref=1.2u; 30 values from 63.934 to 79.317
   * - plate_overlap
     - met
     - 0 count (at most 0) at ss_hot cs=1p; 10 values from 0 to 0
   * - sns_excursion_up
     - met
     - 179.264 mV (at most 180) at ff_high_rc cs=1p; 5 values from 151.63 to 179.26
   * - sns_excursion_down
     - met
     - -174.604 mV (at least -178) at ff_cold cs=5p; 5 values from -174.6 to -114.33
   * - sns_excursion_down_cold
     - met
     - -175.111 mV (at least -178) at ff_hot_low_vdd cs=5p temp=-20; 5 values from -175.11 to -118.88
