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

The figures were made by ``make crossings`` on commit 82786ee, which ran
``signoff sim build/crossings.toml ota_dc loop settling linearity comparator testmux power psr --corner
ss_hot,ff_cold,ff_hot_low_vdd,ss_low_rc,ff_high_rc --samples 0`` in 3000 s of wall time, on the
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
     - 2214.6
     - 2190.5
     - 1864
     - 1906.4
     - 2174.1
   * - follower_vsd_v
     - 
     - 0.53805
     - 0.50504
     - 0.34072
     - 0.85003
     - 0.19195
   * - gain_db
     - 
     - 66.906
     - 66.811
     - 65.409
     - 65.604
     - 66.746
   * - gain_droop_pct
     - 
     - 37.173
     - 9.5842
     - 37.331
     - 26.197
     - 14.294
   * - gain_min_db
     - ota_gain at least 60
     - 62.869
     - 65.936
     - 61.35
     - 62.966
     - 65.406
   * - gm_mid
     - 
     - 0.00024501
     - 0.00030908
     - 0.00021397
     - 0.00025182
     - 0.0002529
   * - gm_min_us
     - ota_gm at least 200
     - 243.22
     - 306.13
     - 212.41
     - 249.41
     - 251.03
   * - gm_us
     - 
     - 245.01
     - 309.08
     - 213.97
     - 251.82
     - 252.9
   * - i10
     - 
     - 3.232e-06
     - 4.5759e-06
     - 2.5755e-06
     - 3.4651e-06
     - 3.1664e-06
   * - i50
     - 
     - 4.9004e-05
     - 9.3245e-05
     - 4.0565e-05
     - 5.369e-05
     - 4.496e-05
   * - in50
     - 
     - -5.0695e-05
     - -9.4138e-05
     - -4.5609e-05
     - -5.3437e-05
     - -5.6804e-05
   * - iout_10mv_ua
     - 
     - 3.232
     - 4.5759
     - 2.5755
     - 3.4651
     - 3.1664
   * - iout_50mv_ua
     - 
     - 49.004
     - 93.246
     - 40.565
     - 53.69
     - 44.96
   * - iout_m50mv_ua
     - 
     - -50.695
     - -94.138
     - -45.609
     - -53.437
     - -56.804
   * - iq_ua
     - ota_current_stretch at most 6
     - 12.587
     - 12.806
     - 12.951
     - 11.929
     - 13.41
   * - m1_vsd_v
     - 
     - 0.3026
     - 0.37382
     - 0.23293
     - 0.47774
     - 0.1879
   * - nfollower_vds_v
     - 
     - 0.28829
     - 0.35472
     - 0.25793
     - 0.43843
     - 0.19561
   * - x_headroom_v
     - ota_x_headroom at least 0.2
     - 0.56609
     - 0.69813
     - 0.70851
     - 0.40653
     - 0.85747
   * - y_headroom_v
     - ota_y_headroom at least 0.15
     - 0.33588
     - 0.29551
     - 0.32023
     - 0.25631
     - 0.38456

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
     - 57.767
     - 57.523
     - 55.934
     - 56.431
     - 57.429
   * - fc (cs=1p)
     - 
     - 8.8765e+05
     - 1.3073e+06
     - 9.1495e+05
     - 1.0708e+06
     - 9.1885e+05
   * - fc_mhz (cs=1p)
     - 
     - 0.88765
     - 1.3073
     - 0.91495
     - 1.0708
     - 0.91885
   * - loop_gain_db (cs=1p)
     - 
     - 57.767
     - 57.523
     - 55.934
     - 56.431
     - 57.429
   * - phc (cs=1p)
     - 
     - -109.08
     - -112.42
     - -108.16
     - -109.46
     - -108.28
   * - pm_deg (cs=1p)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 70.919
     - 67.582
     - 71.836
     - 70.538
     - 71.718
   * - dc_gain_db (cs=1p gap=1 iref=0.8u)
     - 
     - 57.231
     - 56.651
     - 55.563
     - 55.474
     - 57.436
   * - fc (cs=1p gap=1 iref=0.8u)
     - 
     - 6.6207e+05
     - 9.6595e+05
     - 6.9607e+05
     - 7.8833e+05
     - 7.2505e+05
   * - fc_mhz (cs=1p gap=1 iref=0.8u)
     - 
     - 0.66207
     - 0.96595
     - 0.69607
     - 0.78833
     - 0.72505
   * - loop_gain_db (cs=1p gap=1 iref=0.8u)
     - 
     - 57.231
     - 56.651
     - 55.563
     - 55.474
     - 57.436
   * - phc (cs=1p gap=1 iref=0.8u)
     - 
     - -106.33
     - -108.94
     - -105.89
     - -106.5
     - -106.56
   * - pm_deg (cs=1p gap=1 iref=0.8u)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 73.675
     - 71.061
     - 74.11
     - 73.504
     - 73.44
   * - dc_gain_db (cs=1p gap=1 iref=1.2u)
     - 
     - 59.626
     - 59.436
     - 57.56
     - 58.222
     - 58.538
   * - fc (cs=1p gap=1 iref=1.2u)
     - 
     - 1.1275e+06
     - 1.693e+06
     - 1.1297e+06
     - 1.3948e+06
     - 1.0417e+06
   * - fc_mhz (cs=1p gap=1 iref=1.2u)
     - 
     - 1.1275
     - 1.693
     - 1.1297
     - 1.3948
     - 1.0417
   * - loop_gain_db (cs=1p gap=1 iref=1.2u)
     - 
     - 59.626
     - 59.436
     - 57.56
     - 58.222
     - 58.538
   * - phc (cs=1p gap=1 iref=1.2u)
     - 
     - -111.98
     - -116.27
     - -110.12
     - -112.99
     - -108.34
   * - pm_deg (cs=1p gap=1 iref=1.2u)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 68.018
     - 63.73
     - 69.879
     - 67.008
     - 71.665
   * - dc_gain_db (cs=1p gap=1 iref=1u)
     - 
     - 58.59
     - 58.18
     - 56.763
     - 56.971
     - 58.418
   * - fc (cs=1p gap=1 iref=1u)
     - 
     - 8.9295e+05
     - 1.3175e+06
     - 9.2043e+05
     - 1.0796e+06
     - 9.2446e+05
   * - fc_mhz (cs=1p gap=1 iref=1u)
     - 
     - 0.89295
     - 1.3175
     - 0.92043
     - 1.0796
     - 0.92446
   * - loop_gain_db (cs=1p gap=1 iref=1u)
     - 
     - 58.59
     - 58.18
     - 56.763
     - 56.971
     - 58.418
   * - phc (cs=1p gap=1 iref=1u)
     - 
     - -109.31
     - -112.67
     - -108.34
     - -109.74
     - -108.46
   * - pm_deg (cs=1p gap=1 iref=1u)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 70.685
     - 67.334
     - 71.659
     - 70.264
     - 71.541
   * - dc_gain_db (cs=1p iref=0.8u)
     - 
     - 56.481
     - 56.042
     - 54.807
     - 54.972
     - 56.527
   * - fc (cs=1p iref=0.8u)
     - 
     - 6.5783e+05
     - 9.5749e+05
     - 6.9163e+05
     - 7.8148e+05
     - 7.203e+05
   * - fc_mhz (cs=1p iref=0.8u)
     - 
     - 0.65783
     - 0.95749
     - 0.69163
     - 0.78148
     - 0.7203
   * - loop_gain_db (cs=1p iref=0.8u)
     - 
     - 56.481
     - 56.042
     - 54.807
     - 54.972
     - 56.527
   * - phc (cs=1p iref=0.8u)
     - 
     - -106.13
     - -108.71
     - -105.73
     - -106.26
     - -106.4
   * - pm_deg (cs=1p iref=0.8u)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 73.873
     - 71.285
     - 74.269
     - 73.737
     - 73.604
   * - dc_gain_db (cs=1p iref=1.2u)
     - 
     - 58.733
     - 58.734
     - 56.663
     - 57.644
     - 57.475
   * - fc (cs=1p iref=1.2u)
     - 
     - 1.1211e+06
     - 1.6804e+06
     - 1.1233e+06
     - 1.3846e+06
     - 1.0357e+06
   * - fc_mhz (cs=1p iref=1.2u)
     - 
     - 1.1211
     - 1.6804
     - 1.1233
     - 1.3846
     - 1.0357
   * - loop_gain_db (cs=1p iref=1.2u)
     - 
     - 58.733
     - 58.734
     - 56.663
     - 57.644
     - 57.475
   * - phc (cs=1p iref=1.2u)
     - 
     - -111.71
     - -115.99
     - -109.93
     - -112.69
     - -108.16
   * - pm_deg (cs=1p iref=1.2u)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 68.287
     - 64.008
     - 70.072
     - 67.315
     - 71.84
   * - dc_gain_db (cs=5p)
     - 
     - 54.836
     - 54.888
     - 52.455
     - 53.145
     - 55.469
   * - fc (cs=5p)
     - 
     - 6.5697e+05
     - 9.2102e+05
     - 6.3859e+05
     - 7.5172e+05
     - 6.798e+05
   * - fc_mhz (cs=5p)
     - 
     - 0.65697
     - 0.92102
     - 0.63859
     - 0.75172
     - 0.6798
   * - loop_gain_db (cs=5p)
     - 
     - 54.836
     - 54.888
     - 52.455
     - 53.145
     - 55.469
   * - phc (cs=5p)
     - 
     - -104.15
     - -105.84
     - -102.65
     - -103.68
     - -103.53
   * - pm_deg (cs=5p)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 75.85
     - 74.16
     - 77.346
     - 76.324
     - 76.465
   * - dc_gain_db (cs=5p gap=1 iref=0.8u)
     - 
     - 54.68
     - 53.608
     - 52.52
     - 52.432
     - 54.884
   * - fc (cs=5p gap=1 iref=0.8u)
     - 
     - 4.8402e+05
     - 6.6781e+05
     - 4.8015e+05
     - 5.4419e+05
     - 5.2982e+05
   * - fc_mhz (cs=5p gap=1 iref=0.8u)
     - 
     - 0.48402
     - 0.66781
     - 0.48015
     - 0.54419
     - 0.52982
   * - loop_gain_db (cs=5p gap=1 iref=0.8u)
     - 
     - 54.68
     - 53.608
     - 52.52
     - 52.432
     - 54.884
   * - phc (cs=5p gap=1 iref=0.8u)
     - 
     - -101.77
     - -102.95
     - -100.79
     - -101.16
     - -101.99
   * - pm_deg (cs=5p gap=1 iref=0.8u)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 78.229
     - 77.048
     - 79.206
     - 78.837
     - 78.008
   * - dc_gain_db (cs=5p gap=1 iref=1.2u)
     - 
     - 57.075
     - 56.394
     - 54.519
     - 55.18
     - 55.987
   * - fc (cs=5p gap=1 iref=1.2u)
     - 
     - 8.2859e+05
     - 1.181e+06
     - 7.8267e+05
     - 9.6931e+05
     - 7.6265e+05
   * - fc_mhz (cs=5p gap=1 iref=1.2u)
     - 
     - 0.82859
     - 1.181
     - 0.78268
     - 0.96931
     - 0.76265
   * - loop_gain_db (cs=5p gap=1 iref=1.2u)
     - 
     - 57.075
     - 56.394
     - 54.519
     - 55.18
     - 55.987
   * - phc (cs=5p gap=1 iref=1.2u)
     - 
     - -105.93
     - -108.17
     - -103.73
     - -105.67
     - -103.29
   * - pm_deg (cs=5p gap=1 iref=1.2u)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 74.065
     - 71.83
     - 76.265
     - 74.327
     - 76.709
   * - dc_gain_db (cs=5p gap=1 iref=1u)
     - 
     - 56.039
     - 55.137
     - 53.721
     - 53.929
     - 55.867
   * - fc (cs=5p gap=1 iref=1u)
     - 
     - 6.5459e+05
     - 9.1506e+05
     - 6.3626e+05
     - 7.4725e+05
     - 6.7679e+05
   * - fc_mhz (cs=5p gap=1 iref=1u)
     - 
     - 0.65459
     - 0.91506
     - 0.63626
     - 0.74725
     - 0.67678
   * - loop_gain_db (cs=5p gap=1 iref=1u)
     - 
     - 56.039
     - 55.137
     - 53.721
     - 53.929
     - 55.867
   * - phc (cs=5p gap=1 iref=1u)
     - 
     - -103.97
     - -105.59
     - -102.49
     - -103.4
     - -103.39
   * - pm_deg (cs=5p gap=1 iref=1u)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 76.032
     - 74.408
     - 77.506
     - 76.602
     - 76.605
   * - dc_gain_db (cs=5p iref=0.8u)
     - 
     - 53.573
     - 53.385
     - 51.341
     - 51.719
     - 54.514
   * - fc (cs=5p iref=0.8u)
     - 
     - 4.8609e+05
     - 6.7277e+05
     - 4.8217e+05
     - 5.4793e+05
     - 5.324e+05
   * - fc_mhz (cs=5p iref=0.8u)
     - 
     - 0.48609
     - 0.67277
     - 0.48217
     - 0.54793
     - 0.5324
   * - loop_gain_db (cs=5p iref=0.8u)
     - 
     - 53.573
     - 53.385
     - 51.34
     - 51.719
     - 54.514
   * - phc (cs=5p iref=0.8u)
     - 
     - -101.92
     - -103.16
     - -100.92
     - -101.38
     - -102.11
   * - pm_deg (cs=5p iref=0.8u)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 78.083
     - 76.842
     - 79.077
     - 78.615
     - 77.885
   * - dc_gain_db (cs=5p iref=1.2u)
     - 
     - 55.784
     - 56.122
     - 53.173
     - 54.333
     - 55.565
   * - fc (cs=5p iref=1.2u)
     - 
     - 8.312e+05
     - 1.1878e+06
     - 7.8511e+05
     - 9.745e+05
     - 7.6578e+05
   * - fc_mhz (cs=5p iref=1.2u)
     - 
     - 0.8312
     - 1.1878
     - 0.78512
     - 0.9745
     - 0.76578
   * - loop_gain_db (cs=5p iref=1.2u)
     - 
     - 55.784
     - 56.122
     - 53.173
     - 54.333
     - 55.565
   * - phc (cs=5p iref=1.2u)
     - 
     - -106.15
     - -108.46
     - -103.92
     - -106.01
     - -103.43
   * - pm_deg (cs=5p iref=1.2u)
     - phase_margin at least 55; phase_margin_iref at least 55; phase_margin_gap at least 55
     - 73.848
     - 71.54
     - 76.081
     - 73.987
     - 76.566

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
     - 0.67661
     - 0.47289
     - 0.67957
     - 0.51156
     - 0.66309
   * - slew_v_per_us (cs=1p)
     - slew at least 2.0; slew_iref at least 2.0
     - 3.5413
     - 7.1296
     - 4.4518
     - 4.657
     - 4.8382
   * - sns_down_mv (cs=1p)
     - sns_excursion_down at least -178; sns_excursion_down_cold at least -178
     - -27.259
     - -26.186
     - -21.602
     - -31.201
     - -17.549
   * - sns_max (cs=1p)
     - 
     - 0.77903
     - 0.75162
     - 0.75156
     - 0.75149
     - 0.7791
   * - sns_min (cs=1p)
     - 
     - 0.57259
     - 0.57369
     - 0.57821
     - 0.56867
     - 0.58229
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
     - 151.62
     - 179.27
   * - step_v (cs=1p)
     - 
     - -0.42159
     - -0.37288
     - -0.37276
     - -0.37279
     - -0.42157
   * - t20 (cs=1p)
     - 
     - 1.0078e-05
     - 1.0048e-05
     - 1.0064e-05
     - 1.0059e-05
     - 1.0067e-05
   * - t20_ns (cs=1p)
     - 
     - 78
     - 48.05
     - 63.6
     - 59.28
     - 66.83
   * - t80 (cs=1p)
     - 
     - 1.0149e-05
     - 1.0079e-05
     - 1.0114e-05
     - 1.0107e-05
     - 1.0119e-05
   * - t80_ns (cs=1p)
     - 
     - 149.43
     - 79.43
     - 113.84
     - 107.31
     - 119.11
   * - vfinal (cs=1p)
     - 
     - 0.4781
     - 0.52692
     - 0.52684
     - 0.52693
     - 0.4781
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
     - 1.006
     - 0.43067
     - 0.97687
     - 0.83047
     - 0.89894
   * - slew_v_per_us (cs=1p iref=0.8u)
     - slew at least 2.0; slew_iref at least 2.0
     - 3.4779
     - 6.7022
     - 4.2631
     - 4.5195
     - 4.6155
   * - sns_down_mv (cs=1p iref=0.8u)
     - sns_excursion_down at least -178; sns_excursion_down_cold at least -178
     - -27.295
     - -26.191
     - -21.615
     - -31.184
     - -17.553
   * - sns_max (cs=1p iref=0.8u)
     - 
     - 0.77906
     - 0.75165
     - 0.75157
     - 0.75151
     - 0.77913
   * - sns_min (cs=1p iref=0.8u)
     - 
     - 0.57251
     - 0.57364
     - 0.57816
     - 0.56863
     - 0.58225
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
     - 151.7
     - 179.33
   * - step_v (cs=1p iref=0.8u)
     - 
     - -0.42146
     - -0.37275
     - -0.37267
     - -0.37263
     - -0.42148
   * - t20 (cs=1p iref=0.8u)
     - 
     - 1.0085e-05
     - 1.0053e-05
     - 1.007e-05
     - 1.0065e-05
     - 1.0074e-05
   * - t20_ns (cs=1p iref=0.8u)
     - 
     - 85.08
     - 53.5
     - 70.28
     - 64.78
     - 74.18
   * - t80 (cs=1p iref=0.8u)
     - 
     - 1.0158e-05
     - 1.0087e-05
     - 1.0123e-05
     - 1.0114e-05
     - 1.0129e-05
   * - t80_ns (cs=1p iref=0.8u)
     - 
     - 157.79
     - 86.87
     - 122.73
     - 114.25
     - 128.97
   * - vfinal (cs=1p iref=0.8u)
     - 
     - 0.4781
     - 0.52693
     - 0.52683
     - 0.52695
     - 0.4781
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
     - 0.50543
     - 0.5125
     - 0.52458
     - 0.52218
     - 0.61373
   * - slew_v_per_us (cs=1p iref=1.2u)
     - slew at least 2.0; slew_iref at least 2.0
     - 3.5725
     - 7.4167
     - 4.5493
     - 4.72
     - 4.9676
   * - sns_down_mv (cs=1p iref=1.2u)
     - sns_excursion_down at least -178; sns_excursion_down_cold at least -178
     - -27.265
     - -26.179
     - -21.599
     - -31.195
     - -17.545
   * - sns_max (cs=1p iref=1.2u)
     - 
     - 0.77897
     - 0.75154
     - 0.75152
     - 0.75142
     - 0.77904
   * - sns_min (cs=1p iref=1.2u)
     - 
     - 0.57262
     - 0.57372
     - 0.57824
     - 0.5687
     - 0.5823
   * - sns_pre (cs=1p iref=1.2u)
     - 
     - 0.59988
     - 0.5999
     - 0.59984
     - 0.59989
     - 0.59985
   * - sns_up_mv (cs=1p iref=1.2u)
     - sns_excursion_up at most 180
     - 179.09
     - 151.64
     - 151.68
     - 151.52
     - 179.19
   * - step_v (cs=1p iref=1.2u)
     - 
     - -0.42167
     - -0.37294
     - -0.37282
     - -0.37288
     - -0.42158
   * - t20 (cs=1p iref=1.2u)
     - 
     - 1.0073e-05
     - 1.0044e-05
     - 1.0059e-05
     - 1.0056e-05
     - 1.0062e-05
   * - t20_ns (cs=1p iref=1.2u)
     - 
     - 73.25
     - 44.26
     - 59.01
     - 55.52
     - 61.75
   * - t80 (cs=1p iref=1.2u)
     - 
     - 1.0144e-05
     - 1.0074e-05
     - 1.0108e-05
     - 1.0103e-05
     - 1.0113e-05
   * - t80_ns (cs=1p iref=1.2u)
     - 
     - 144.07
     - 74.43
     - 108.18
     - 102.92
     - 112.67
   * - vfinal (cs=1p iref=1.2u)
     - 
     - 0.47809
     - 0.52691
     - 0.52685
     - 0.52692
     - 0.47811
   * - vstart (cs=1p iref=1.2u)
     - 
     - 0.89976
     - 0.89985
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
     - 0.75138
     - 0.67956
     - 0.90768
     - 0.77993
     - 0.91839
   * - slew_v_per_us (cs=5p)
     - slew at least 2.0; slew_iref at least 2.0
     - 2.9122
     - 7.0796
     - 4.0166
     - 4.4794
     - 2.9329
   * - sns_down_mv (cs=5p)
     - sns_excursion_down at least -178; sns_excursion_down_cold at least -178
     - -115.95
     - -174.6
     - -165.23
     - -168.93
     - -114.31
   * - sns_max (cs=5p)
     - 
     - 0.60008
     - 0.60013
     - 0.6003
     - 0.59997
     - 0.60911
   * - sns_min (cs=5p)
     - 
     - 0.48389
     - 0.42526
     - 0.43458
     - 0.43092
     - 0.48552
   * - sns_pre (cs=5p)
     - 
     - 0.59985
     - 0.59986
     - 0.59981
     - 0.59985
     - 0.59983
   * - sns_up_mv (cs=5p)
     - sns_excursion_up at most 180
     - 0.2387
     - 0.2658
     - 0.4865
     - 0.1226
     - 9.2765
   * - step_v (cs=5p)
     - 
     - 0.28894
     - 0.53239
     - 0.53207
     - 0.53223
     - 0.28894
   * - t20 (cs=5p)
     - 
     - 1.0065e-05
     - 1.0052e-05
     - 1.0072e-05
     - 1.0064e-05
     - 1.0061e-05
   * - t20_ns (cs=5p)
     - 
     - 64.56
     - 51.64
     - 72.1
     - 64.13
     - 60.81
   * - t80 (cs=5p)
     - 
     - 1.0124e-05
     - 1.0097e-05
     - 1.0152e-05
     - 1.0135e-05
     - 1.012e-05
   * - t80_ns (cs=5p)
     - 
     - 124.09
     - 96.76
     - 151.58
     - 135.42
     - 119.92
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
     - 0.92965
     - 0.98321
     - 1.281
     - 0.84068
     - 1.221
   * - slew_v_per_us (cs=5p iref=0.8u)
     - slew at least 2.0; slew_iref at least 2.0
     - 2.753
     - 6.7095
     - 3.8643
     - 4.3751
     - 2.7294
   * - sns_down_mv (cs=5p iref=0.8u)
     - sns_excursion_down at least -178; sns_excursion_down_cold at least -178
     - -115.95
     - -174.6
     - -165.24
     - -168.92
     - -114.33
   * - sns_max (cs=5p iref=0.8u)
     - 
     - 0.60005
     - 0.60008
     - 0.60027
     - 0.59993
     - 0.60914
   * - sns_min (cs=5p iref=0.8u)
     - 
     - 0.48386
     - 0.42521
     - 0.43455
     - 0.43088
     - 0.48547
   * - sns_pre (cs=5p iref=0.8u)
     - 
     - 0.59981
     - 0.59981
     - 0.59979
     - 0.5998
     - 0.5998
   * - sns_up_mv (cs=5p iref=0.8u)
     - sns_excursion_up at most 180
     - 0.2384
     - 0.2672
     - 0.4861
     - 0.1231
     - 9.3444
   * - step_v (cs=5p iref=0.8u)
     - 
     - 0.28888
     - 0.53228
     - 0.53186
     - 0.53209
     - 0.2889
   * - t20 (cs=5p iref=0.8u)
     - 
     - 1.0071e-05
     - 1.0057e-05
     - 1.0079e-05
     - 1.007e-05
     - 1.0067e-05
   * - t20_ns (cs=5p iref=0.8u)
     - 
     - 71.46
     - 57.4
     - 79.44
     - 69.84
     - 67.46
   * - t80 (cs=5p iref=0.8u)
     - 
     - 1.0134e-05
     - 1.0105e-05
     - 1.0162e-05
     - 1.0143e-05
     - 1.0131e-05
   * - t80_ns (cs=5p iref=0.8u)
     - 
     - 134.42
     - 105
     - 162.02
     - 142.81
     - 130.97
   * - vfinal (cs=5p iref=0.8u)
     - 
     - 1.1883
     - 1.4317
     - 1.4312
     - 1.4314
     - 1.1883
   * - vstart (cs=5p iref=0.8u)
     - 
     - 0.89941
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
     - 0.64303
     - 0.45789
     - 0.74966
     - 0.63448
     - 0.87956
   * - slew_v_per_us (cs=5p iref=1.2u)
     - slew at least 2.0; slew_iref at least 2.0
     - 2.9184
     - 7.2958
     - 4.0748
     - 4.5202
     - 2.9015
   * - sns_down_mv (cs=5p iref=1.2u)
     - sns_excursion_down at least -178; sns_excursion_down_cold at least -178
     - -115.94
     - -174.59
     - -165.21
     - -168.93
     - -114.31
   * - sns_max (cs=5p iref=1.2u)
     - 
     - 0.60011
     - 0.60016
     - 0.60032
     - 0.6
     - 0.60917
   * - sns_min (cs=5p iref=1.2u)
     - 
     - 0.48394
     - 0.4253
     - 0.43462
     - 0.43095
     - 0.48553
   * - sns_pre (cs=5p iref=1.2u)
     - 
     - 0.59987
     - 0.59989
     - 0.59983
     - 0.59988
     - 0.59984
   * - sns_up_mv (cs=5p iref=1.2u)
     - sns_excursion_up at most 180
     - 0.2383
     - 0.2642
     - 0.4867
     - 0.1214
     - 9.3358
   * - step_v (cs=5p iref=1.2u)
     - 
     - 0.28897
     - 0.53247
     - 0.53217
     - 0.53233
     - 0.28894
   * - t20 (cs=5p iref=1.2u)
     - 
     - 1.006e-05
     - 1.0048e-05
     - 1.0067e-05
     - 1.006e-05
     - 1.0057e-05
   * - t20_ns (cs=5p iref=1.2u)
     - 
     - 60.09
     - 47.65
     - 67.22
     - 60.28
     - 56.6
   * - t80 (cs=5p iref=1.2u)
     - 
     - 1.012e-05
     - 1.0091e-05
     - 1.0146e-05
     - 1.0131e-05
     - 1.0116e-05
   * - t80_ns (cs=5p iref=1.2u)
     - 
     - 119.5
     - 91.44
     - 145.58
     - 130.94
     - 116.35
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
     - 0.78077
     - 0.67956
     - 0.73068
     - 0.77993
     - 0.56877
   * - slew_v_per_us (cs=5p temp=-20)
     - slew at least 2.0; slew_iref at least 2.0
     - 3.3093
     - 7.0796
     - 4.929
     - 4.4794
     - 5.2353
   * - sns_down_mv (cs=5p temp=-20)
     - sns_excursion_down at least -178; sns_excursion_down_cold at least -178
     - -118.88
     - -174.6
     - -175.1
     - -168.93
     - -125.36
   * - sns_max (cs=5p temp=-20)
     - 
     - 0.59998
     - 0.60013
     - 0.60013
     - 0.59997
     - 0.60426
   * - sns_min (cs=5p temp=-20)
     - 
     - 0.48099
     - 0.42526
     - 0.42475
     - 0.43092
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
     - 0.1069
     - 0.2658
     - 0.2816
     - 0.1226
     - 4.374
   * - step_v (cs=5p temp=-20)
     - 
     - 0.28896
     - 0.53239
     - 0.53225
     - 0.53223
     - 0.28899
   * - t20 (cs=5p temp=-20)
     - 
     - 1.0055e-05
     - 1.0052e-05
     - 1.006e-05
     - 1.0064e-05
     - 1.0045e-05
   * - t20_ns (cs=5p temp=-20)
     - 
     - 55.33
     - 51.64
     - 59.59
     - 64.13
     - 45.4
   * - t80 (cs=5p temp=-20)
     - 
     - 1.0108e-05
     - 1.0097e-05
     - 1.0124e-05
     - 1.0135e-05
     - 1.0079e-05
   * - t80_ns (cs=5p temp=-20)
     - 
     - 107.72
     - 96.76
     - 124.38
     - 135.42
     - 78.52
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
     - 131.47
     - 131.74
     - 111.55
   * - gain_error_pct
     - gain_error -2 to 2; gain_error_corners reported
     - -11.202
     - 13.134
     - 13.085
     - 13.104
     - -11.207
   * - inl_pct
     - nonlinearity at most 0.1; nonlinearity_fast at most 0.1
     - 0.0052994
     - 0.0090711
     - 0.018485
     - 0.013516
     - 0.0048044
   * - span_v
     - conversion 0.64 to 0.96
     - 0.71038
     - 0.90507
     - 0.90463
     - 0.9048
     - 0.71034
   * - vsample
     - 
     - 0.4781..1.1885
     - 0.52692..1.432
     - 0.52684..1.4315
     - 0.52693..1.4317
     - 0.4781..1.1884
   * - conv_error_mv (fs=400k)
     - conversion_tt at most 16
     - 111.49
     - 131.98
     - 131.4
     - 131.75
     - 111.59
   * - gain_error_pct (fs=400k)
     - gain_error -2 to 2; gain_error_corners reported
     - -11.198
     - 13.135
     - 13.079
     - 13.105
     - -11.21
   * - inl_pct (fs=400k)
     - nonlinearity at most 0.1; nonlinearity_fast at most 0.1
     - 0.0035581
     - 0.0089575
     - 0.020811
     - 0.01281
     - 0.0055044
   * - span_v (fs=400k)
     - conversion 0.64 to 0.96
     - 0.71042
     - 0.90507
     - 0.90458
     - 0.90482
     - 0.71032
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
     - 0.50175
     - 1.4998
     - 1.506
     - 1.5021
     - 1.5027
   * - cmp_hi_trip_v
     - 
     - 0.9505
     - 0.9515
     - 0.95151
     - 0.9515
     - 0.9515
   * - cmp_lo_offset_mv
     - comparator_offset_lo reported
     - 0.50495
     - 0.50035
     - 0.50985
     - 0.50425
     - 0.5077
   * - cmp_lo_trip_v
     - 
     - 0.8505
     - 0.8505
     - 0.85051
     - 0.8505
     - 0.85051
   * - m_hi
     - 
     - -3.4069e-07..1.71
     - 1.8578e-08..1.89
     - 2.1789e-08..1.71
     - -1.5287e-07..1.71
     - 2.1351e-08..1.89
   * - m_lo
     - 
     - -2.147e-07..1.71
     - 8.9832e-09..1.89
     - 6.0718e-08..1.71
     - 4.7467e-08..1.71
     - 2.2989e-08..1.89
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
     - 0.85001..0.958
     - 0.85..0.958
     - 0.85..0.958
   * - m_voa
     - 
     - 0.81082
     - 0.78654
     - 0.78635
     - 0.78651
     - 0.81079
   * - m_vob
     - 
     - 0.98843
     - 1.0128
     - 1.0126
     - 1.0127
     - 0.9884
   * - resolution_mv
     - 
     - 1.0057
     - 1.0013
     - 1.0095
     - 1.0039
     - 1.0078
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
     - 0.0412
     - 0.0667
     - 0.1658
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
     - 0.59965..0.9792
     - 0.45628..0.97936
     - 0.59977..0.93109
   * - v_pin
     - 
     - 3.6146e-08..0.93406
     - 5.8632e-09..0.97944
     - 4.4025e-07..0.97915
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
     - 1.0422e-06
     - 1.1541e-06
     - 1.1764e-06
     - 9.9865e-07
     - 1.3262e-06
   * - cmp_lo_max_v
     - comparator_idle_lo at most 0.1
     - 1.0422e-06
     - 1.1541e-06
     - 1.1764e-06
     - 9.9865e-07
     - 1.3262e-06
   * - energy_pj
     - energy reported; energy_fast reported
     - 492.13
     - 553.56
     - 503.93
     - 469.85
     - 574.9
   * - hi_max
     - 
     - 1.0422e-06
     - 1.1541e-06
     - 1.1765e-06
     - 9.9865e-07
     - 1.3262e-06
   * - idd_ua
     - supply_current at most 20; supply_current_iref at most 20; supply_current_fast reported
     - 14.39
     - 14.645
     - 14.735
     - 13.738
     - 15.209
   * - isup
     - 
     - -1.439e-05
     - -1.4644e-05
     - -1.4735e-05
     - -1.3738e-05
     - -1.5209e-05
   * - lo_max
     - 
     - 1.0422e-06
     - 1.1541e-06
     - 1.1765e-06
     - 9.9865e-07
     - 1.3262e-06
   * - cmp_hi_max_v (fs=400k)
     - comparator_idle_hi at most 0.1
     - 1.0623e-06
     - 1.2017e-06
     - 1.2015e-06
     - 1.007e-06
     - 1.3167e-06
   * - cmp_lo_max_v (fs=400k)
     - comparator_idle_lo at most 0.1
     - 1.0623e-06
     - 1.2017e-06
     - 1.2015e-06
     - 1.007e-06
     - 1.3167e-06
   * - energy_pj (fs=400k)
     - energy reported; energy_fast reported
     - 65.067
     - 73.956
     - 66.045
     - 62.438
     - 75.708
   * - hi_max (fs=400k)
     - 
     - 1.0623e-06
     - 1.2017e-06
     - 1.2015e-06
     - 1.007e-06
     - 1.3167e-06
   * - idd_ua (fs=400k)
     - supply_current at most 20; supply_current_iref at most 20; supply_current_fast reported
     - 15.22
     - 15.652
     - 15.449
     - 14.605
     - 16.023
   * - isup (fs=400k)
     - 
     - -1.522e-05
     - -1.5652e-05
     - -1.5449e-05
     - -1.4605e-05
     - -1.6023e-05
   * - lo_max (fs=400k)
     - 
     - 1.0623e-06
     - 1.2017e-06
     - 1.2015e-06
     - 1.007e-06
     - 1.3167e-06
   * - cmp_hi_max_v (iref=1.2u)
     - comparator_idle_hi at most 0.1
     - 1.0422e-06
     - 1.1541e-06
     - 1.1764e-06
     - 9.9865e-07
     - 1.3262e-06
   * - cmp_lo_max_v (iref=1.2u)
     - comparator_idle_lo at most 0.1
     - 1.0422e-06
     - 1.1541e-06
     - 1.1764e-06
     - 9.9865e-07
     - 1.3262e-06
   * - energy_pj (iref=1.2u)
     - energy reported; energy_fast reported
     - 581.35
     - 655
     - 593.47
     - 557.46
     - 669.65
   * - hi_max (iref=1.2u)
     - 
     - 1.0422e-06
     - 1.1541e-06
     - 1.1765e-06
     - 9.9865e-07
     - 1.3262e-06
   * - idd_ua (iref=1.2u)
     - supply_current at most 20; supply_current_iref at most 20; supply_current_fast reported
     - 16.999
     - 17.328
     - 17.353
     - 16.3
     - 17.716
   * - isup (iref=1.2u)
     - 
     - -1.6999e-05
     - -1.7328e-05
     - -1.7353e-05
     - -1.63e-05
     - -1.7716e-05
   * - lo_max (iref=1.2u)
     - 
     - 1.0422e-06
     - 1.1541e-06
     - 1.1765e-06
     - 9.9865e-07
     - 1.3262e-06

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
     - 0.0247
     - 0.075517
     - 0.04366
     - 0.031198
     - 0.048031
   * - error_50k_mv
     - 
     - 0.086743
     - 0.15376
     - 0.12166
     - 0.12238
     - 0.11878
   * - error_mv
     - psr_ripple at most 0.2
     - 0.086743
     - 0.15376
     - 0.12166
     - 0.12238
     - 0.11878
   * - g1m
     - 
     - -51.523
     - -51.771
     - -50.231
     - -50.84
     - -51.246
   * - g50
     - 
     - -58.233
     - -52.888
     - -55.041
     - -55.29
     - -55.465
   * - gain_1meg_db
     - 
     - -51.523
     - -51.771
     - -50.231
     - -50.84
     - -51.246
   * - gain_db
     - psr_gain at most -50
     - -58.233
     - -52.888
     - -55.041
     - -55.29
     - -55.465
   * - phase_1meg_deg
     - 
     - 75.874
     - 119.29
     - -49.656
     - 28.998
     - 112.32
   * - phase_50k_deg
     - 
     - 129.93
     - 127.85
     - 127.26
     - 130
     - 123.68
   * - rectified_1meg_mv
     - 
     - 0.00155
     - -0.0003
     - 0.0001
     - 0.0017
     - -0.0009
   * - rectified_50k_mv
     - 
     - -0.00035
     - -0.0004
     - -0.00035
     - -0.00065
     - -0.0003
   * - vout_quiet_v
     - 
     - 0.83335
     - 0.97957
     - 0.97935
     - 0.9795
     - 0.83334
   * - vs
     - 
     - 0.83329..0.83341
     - 0.97945..0.97966
     - 0.97925..0.97942
     - 0.9794..0.97957
     - 0.83324..0.8334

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
     - 0.0184853 % of 0.8 V (at most 0.1) at ff_hot_low_vdd; 5 values from 0.0048044 to 0.018485
   * - settling
     - met
     - 0.918393 us (at most 2) at ff_high_rc cs=5p; 10 values from 0.47289 to 0.91839
   * - slew
     - met
     - 2.91225 V/us (at least 2) at ss_hot cs=5p; 10 values from 2.9122 to 7.1296
   * - phase_margin
     - met
     - 67.5819 deg (at least 55) at ff_cold cs=1p; 10 values from 67.582 to 77.346
   * - supply_current
     - met
     - 15.209 uA (at most 20) at ff_high_rc; 5 values from 13.738 to 15.209
   * - gain_error
     - missed
     - 13.1344 % (at least -2, at most 2) at ff_cold; 5 values from -11.207 to 13.134, 5 outside
   * - conversion_tt
     - missed
     - 131.983 mV (at most 16) at ff_cold; 5 values from 111.53 to 131.98, 5 outside
   * - conversion
     - met
     - 0.905067 V (at least 0.64, at most 0.96) at ff_cold; 5 values from 0.71034 to 0.90507
   * - gain_error_corners
     - measured
     - -11.202 % (no limit) at ss_hot; 5 values from -11.207 to 13.134
   * - ota_current_stretch
     - missed
     - 13.4099 uA (at most 6) at ff_high_rc; 5 values from 11.929 to 13.41, 5 outside
   * - testmux_read
     - met
     - 0.1658 mV (at most 1) at ss_low_rc; 5 values from 0.0412 to 0.1658
   * - testmux_off
     - met
     - 0.000440252 mV (at most 10) at ff_hot_low_vdd; 5 values from 5.8632e-06 to 0.00044025
   * - comparator_idle_hi
     - met
     - 1.32624e-06 V (at most 0.1) at ff_high_rc; 5 values from 9.9865e-07 to 1.3262e-06
   * - comparator_idle_lo
     - met
     - 1.32624e-06 V (at most 0.1) at ff_high_rc; 5 values from 9.9865e-07 to 1.3262e-06
   * - ota_x_headroom
     - met
     - 0.40653 V (at least 0.2) at ss_low_rc; 5 values from 0.40653 to 0.85747
   * - ota_y_headroom
     - met
     - 0.256305 V (at least 0.15) at ss_low_rc; 5 values from 0.25631 to 0.38456
   * - ota_gm
     - met
     - 212.413 uS (at least 200) at ff_hot_low_vdd; 5 values from 212.41 to 306.13
   * - ota_gain
     - met
     - 61.35 dB (at least 60) at ff_hot_low_vdd; 5 values from 61.35 to 65.936
   * - comparator_offset_hi
     - measured
     - 0.50175 mV (no limit) at ss_hot; 5 values from 0.50175 to 1.506
   * - comparator_offset_lo
     - measured
     - 0.50495 mV (no limit) at ss_hot; 5 values from 0.50035 to 0.50985
   * - psr_ripple
     - met
     - 0.153762 mV (at most 0.2) at ff_cold; 5 values from 0.086743 to 0.15376
   * - psr_gain
     - met
     - -52.8875 dB (at most -50) at ff_cold; 5 values from -58.233 to -52.888
   * - supply_current_iref
     - met
     - 17.7156 uA (at most 20) at ff_high_rc iref=1.2u; 5 values from 16.3 to 17.716
   * - settling_iref
     - met
     - 1.28096 us (at most 2) at ff_hot_low_vdd cs=5p iref=0.8u; 20 values from 0.43067 to 1.281
   * - slew_iref
     - met
     - 2.72935 V/us (at least 2) at ff_high_rc cs=5p iref=0.8u; 20 values from 2.7294 to 7.4167
   * - phase_margin_iref
     - met
     - 64.0076 deg (at least 55) at ff_cold cs=1p iref=1.2u; 20 values from 64.008 to 79.077
   * - nonlinearity_fast
     - met
     - 0.0208108 % of 0.8 V (at most 0.1) at ff_hot_low_vdd fs=400k; 5 values from 0.0035581 to 0.020811
   * - supply_current_fast
     - measured
     - 15.2204 uA (no limit) at ss_hot fs=400k; 5 values from 14.605 to 16.023
   * - energy
     - measured
     - 492.128 pJ (no limit) at ss_hot; 5 values from 469.85 to 574.9
   * - energy_fast
     - measured
     - 65.0672 pJ (no limit) at ss_hot fs=400k; 5 values from 62.438 to 75.708
   * - phase_margin_gap
     - met
     - 63.7296 deg (at least 55) at ff_cold cs=1p gap=1 iref=1.2u; 30 values from 63.73 to 79.206
   * - plate_overlap
     - met
     - 0 count (at most 0) at ss_hot cs=1p; 10 values from 0 to 0
   * - sns_excursion_up
     - met
     - 179.267 mV (at most 180) at ff_high_rc cs=1p; 5 values from 151.62 to 179.27
   * - sns_excursion_down
     - met
     - -174.597 mV (at least -178) at ff_cold cs=5p; 5 values from -174.6 to -114.31
   * - sns_excursion_down_cold
     - met
     - -175.105 mV (at least -178) at ff_hot_low_vdd cs=5p temp=-20; 5 values from -175.1 to -118.88
