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

The figures were made by ``make crossings`` on commit 8eb8d1b, which ran
``signoff sim -j 2 build/crossings.toml ota_dc loop settling linearity comparator testmux power --corner
ss_hot,ff_cold,ff_hot_low_vdd,ss_low_rc,ff_high_rc --samples 0`` on the schematic netlists in
593 s of wall time. The configuration is ``signoff/khucap.toml`` with
the corners of ``benches/crossings.toml`` appended, and its bench levels are
those of the locked corners. ``ota_dc`` runs from a copy in
``build/crossings/`` that adds m1_vsd_v (source less drain of M1, the
input device on ``inp``) where the bench does not print it. The crossings
are listed below.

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
     - 1519
     - 1472.5
     - 1352.3
     - 1490
     - 1421.9
   * - follower_vsd_v
     - 
     - 0.54212
     - 0.49883
     - 0.33908
     - 0.84242
     - 0.19709
   * - gain_db
     - 
     - 63.631
     - 63.361
     - 62.622
     - 63.464
     - 63.057
   * - gain_droop_pct
     - 
     - 46.287
     - 15.41
     - 46.272
     - 34.349
     - 23.937
   * - gain_min_db
     - ota_gain at least 60
     - 58.233
     - 61.907
     - 57.225
     - 59.808
     - 60.681
   * - gm_mid
     - 
     - 0.00022283
     - 0.00026132
     - 0.00020905
     - 0.00023858
     - 0.00022644
   * - gm_min_us
     - ota_gm at least 200
     - 221.34
     - 259.29
     - 207.64
     - 236.76
     - 224.85
   * - gm_us
     - 
     - 222.84
     - 261.32
     - 209.05
     - 238.57
     - 226.44
   * - i10
     - 
     - 2.3481e-06
     - 2.7917e-06
     - 2.1616e-06
     - 2.5777e-06
     - 2.3441e-06
   * - i50
     - 
     - 3.1032e-05
     - 4.226e-05
     - 2.5476e-05
     - 3.6008e-05
     - 2.7654e-05
   * - in50
     - 
     - -3.0795e-05
     - -4.1675e-05
     - -2.5946e-05
     - -3.5504e-05
     - -2.8803e-05
   * - iout_10mv_ua
     - 
     - 2.3481
     - 2.7917
     - 2.1616
     - 2.5777
     - 2.3441
   * - iout_50mv_ua
     - 
     - 31.032
     - 42.26
     - 25.476
     - 36.008
     - 27.654
   * - iout_m50mv_ua
     - 
     - -30.794
     - -41.675
     - -25.946
     - -35.504
     - -28.803
   * - iq_ua
     - ota_current_stretch at most 6
     - 9.3372
     - 9.5848
     - 9.6464
     - 8.5461
     - 10.37
   * - m1_vsd_v
     - 
     - 0.35957
     - 0.43478
     - 0.27931
     - 0.49382
     - 0.30006
   * - nfollower_vds_v
     - 
     - 0.35596
     - 0.42368
     - 0.3285
     - 0.45742
     - 0.32162
   * - x_headroom_v
     - ota_x_headroom at least 0.2
     - 0.6012
     - 0.72724
     - 0.74342
     - 0.43771
     - 0.89145
   * - y_headroom_v
     - ota_y_headroom at least 0.15
     - 0.26386
     - 0.22143
     - 0.25421
     - 0.22231
     - 0.2633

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
     - 55.442
     - 55.385
     - 52.698
     - 55.67
     - 53.241
   * - fc (cs=1p)
     - 
     - 3.4996e+06
     - 4.356e+06
     - 3.5015e+06
     - 3.9472e+06
     - 3.6e+06
   * - fc_mhz (cs=1p)
     - 
     - 3.4996
     - 4.356
     - 3.5015
     - 3.9472
     - 3.6
   * - loop_gain_db (cs=1p)
     - 
     - 55.443
     - 55.385
     - 52.698
     - 55.67
     - 53.241
   * - phc (cs=1p)
     - 
     - -122.34
     - -121.77
     - -120.35
     - -122.83
     - -119.43
   * - pm_deg (cs=1p)
     - phase_margin at least 55
     - 57.657
     - 58.235
     - 59.651
     - 57.175
     - 60.574
   * - dc_gain_db (cs=5p)
     - 
     - 52.295
     - 52.48
     - 49.367
     - 51.825
     - 51.84
   * - fc (cs=5p)
     - 
     - 2.2424e+06
     - 2.6482e+06
     - 2.1155e+06
     - 2.4064e+06
     - 2.2964e+06
   * - fc_mhz (cs=5p)
     - 
     - 2.2424
     - 2.6482
     - 2.1155
     - 2.4064
     - 2.2964
   * - loop_gain_db (cs=5p)
     - 
     - 52.295
     - 52.48
     - 49.367
     - 51.825
     - 51.84
   * - phc (cs=5p)
     - 
     - -111
     - -109.45
     - -108.41
     - -110.23
     - -108.89
   * - pm_deg (cs=5p)
     - phase_margin at least 55
     - 69
     - 70.548
     - 71.594
     - 69.774
     - 71.107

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
     - 0.32633
     - 0.28053
     - 0.31206
     - 0.32306
     - 0.29615
   * - slew_v_per_us (cs=1p)
     - slew at least 2.0
     - 11.877
     - 23.689
     - 14.255
     - 14.398
     - 16.533
   * - sns_down_mv (cs=1p)
     - 
     - -48.028
     - -63.84
     - -48.572
     - -45.549
     - -54.272
   * - sns_max (cs=1p)
     - 
     - 0.89325
     - 0.83441
     - 0.8346
     - 0.83393
     - 0.89351
   * - sns_min (cs=1p)
     - 
     - 0.55152
     - 0.53599
     - 0.55119
     - 0.55443
     - 0.54568
   * - sns_pre (cs=1p)
     - 
     - 0.59955
     - 0.59983
     - 0.59976
     - 0.59998
     - 0.59995
   * - sns_up_mv (cs=1p)
     - 
     - 293.71
     - 234.58
     - 234.83
     - 233.95
     - 293.56
   * - step_v (cs=1p)
     - 
     - -0.423
     - -0.37546
     - -0.37466
     - -0.37508
     - -0.42353
   * - t20 (cs=1p)
     - 
     - 1.0041e-05
     - 1.0023e-05
     - 1.0031e-05
     - 1.0031e-05
     - 1.0032e-05
   * - t20_ns (cs=1p)
     - 
     - 40.62
     - 23.32
     - 31.45
     - 30.82
     - 32.23
   * - t80 (cs=1p)
     - 
     - 1.0062e-05
     - 1.0033e-05
     - 1.0047e-05
     - 1.0046e-05
     - 1.0048e-05
   * - t80_ns (cs=1p)
     - 
     - 61.99
     - 32.83
     - 47.22
     - 46.45
     - 47.6
   * - vfinal (cs=1p)
     - 
     - 0.47828
     - 0.52707
     - 0.52706
     - 0.52706
     - 0.47834
   * - vstart (cs=1p)
     - 
     - 0.90128
     - 0.90253
     - 0.90173
     - 0.90214
     - 0.90187
   * - settle_us (cs=5p)
     - settling at most 2.0
     - 0.31868
     - 0.19506
     - 0.29508
     - 0.2462
     - 0.2611
   * - slew_v_per_us (cs=5p)
     - slew at least 2.0
     - 10.287
     - 22.48
     - 13.687
     - 12.785
     - 12.409
   * - sns_down_mv (cs=5p)
     - 
     - -182.43
     - -239.59
     - -232.47
     - -236.08
     - -176.94
   * - sns_max (cs=5p)
     - 
     - 0.61432
     - 0.62657
     - 0.61297
     - 0.61304
     - 0.61173
   * - sns_min (cs=5p)
     - 
     - 0.41714
     - 0.36028
     - 0.3673
     - 0.36381
     - 0.42294
   * - sns_pre (cs=5p)
     - 
     - 0.59957
     - 0.59987
     - 0.59977
     - 0.59989
     - 0.59988
   * - sns_up_mv (cs=5p)
     - 
     - 14.744
     - 26.698
     - 13.198
     - 13.149
     - 11.849
   * - step_v (cs=5p)
     - 
     - 0.28684
     - 0.52864
     - 0.52924
     - 0.52928
     - 0.28624
   * - t20 (cs=5p)
     - 
     - 1.0029e-05
     - 1.0023e-05
     - 1.0032e-05
     - 1.0031e-05
     - 1.0026e-05
   * - t20_ns (cs=5p)
     - 
     - 28.86
     - 22.8
     - 32
     - 30.66
     - 26.01
   * - t80 (cs=5p)
     - 
     - 1.0046e-05
     - 1.0037e-05
     - 1.0055e-05
     - 1.0056e-05
     - 1.004e-05
   * - t80_ns (cs=5p)
     - 
     - 45.59
     - 36.91
     - 55.2
     - 55.5
     - 39.85
   * - vfinal (cs=5p)
     - 
     - 1.1884
     - 1.4317
     - 1.4313
     - 1.4317
     - 1.1884
   * - vstart (cs=5p)
     - 
     - 0.90158
     - 0.90307
     - 0.90207
     - 0.9024
     - 0.90213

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
     - 111.58
     - 131.71
     - 131.3
     - 131.68
     - 111.63
   * - gain_error_pct
     - gain_error -2 to 2; gain_error_corners reported
     - -11.23
     - 13.083
     - 13.04
     - 13.082
     - -11.245
   * - inl_pct
     - nonlinearity at most 0.1
     - 0.0075842
     - 0.014134
     - 0.026693
     - 0.018996
     - 0.0069697
   * - span_v
     - conversion 0.64 to 0.96
     - 0.71014
     - 0.90465
     - 0.90424
     - 0.90461
     - 0.71003
   * - vsample
     - 
     - 0.47828..1.1884
     - 0.52707..1.4317
     - 0.52706..1.4313
     - 0.52706..1.4317
     - 0.47834..1.1884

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
     - 2.5013
     - 3.4992
     - 3.5018
     - 2.5015
     - 2.4996
   * - cmp_hi_trip_v
     - 
     - 0.9525
     - 0.9535
     - 0.9535
     - 0.9525
     - 0.9525
   * - cmp_lo_offset_mv
     - comparator_offset_lo reported
     - 1.5052
     - 2.4992
     - 2.5011
     - 1.5024
     - 2.5015
   * - cmp_lo_trip_v
     - 
     - 0.8515
     - 0.8525
     - 0.8525
     - 0.8515
     - 0.8525
   * - m_hi
     - 
     - -2.1443e-07..1.71
     - 5.0499e-09..1.89
     - 2.9845e-08..1.71
     - -1.0161e-07..1.71
     - 1.2871e-08..1.89
   * - m_lo
     - 
     - -1.9166e-07..1.71
     - -7.4017e-10..1.89
     - 4.4743e-08..1.71
     - -1.6771e-08..1.71
     - 3.0252e-08..1.89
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
     - 0.81086
     - 0.78658
     - 0.78641
     - 0.78662
     - 0.8108
   * - m_vob
     - 
     - 0.98835
     - 1.0127
     - 1.0125
     - 1.0127
     - 0.98826
   * - resolution_mv
     - 
     - 1.0006
     - 1.0005
     - 1.0004
     - 1.0005
     - 1.0004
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
     - 0.041
     - 0.0666
     - 0.166
     - 0.0492
   * - atest_off_mv
     - testmux_off at most 10
     - 3.5002e-05
     - 5.8264e-06
     - 0.00042692
     - 6.4105e-06
     - 0.00039723
   * - v_node
     - 
     - 0.5971..0.83334
     - 0.59976..0.97946
     - 0.59969..0.97933
     - 0.45891..0.97947
     - 0.59982..0.83335
   * - v_pin
     - 
     - 3.5002e-08..0.83329
     - 5.8264e-09..0.97944
     - 4.2692e-07..0.97929
     - 6.4105e-09..0.97931
     - 3.9723e-07..0.83333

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
     - 8.0957e-06
     - 1.1449e-05
     - 1.0214e-05
     - 7.8878e-06
     - 1.1865e-05
   * - cmp_lo_max_v
     - comparator_idle_lo at most 0.1
     - 8.0957e-06
     - 1.1449e-05
     - 1.0214e-05
     - 7.8878e-06
     - 1.1865e-05
   * - hi_max
     - 
     - 8.0957e-06
     - 1.1449e-05
     - 1.0214e-05
     - 7.8878e-06
     - 1.1865e-05
   * - idd_ua
     - supply_current at most 20
     - 11.571
     - 11.838
     - 11.897
     - 10.773
     - 12.627
   * - isup
     - 
     - -1.1571e-05
     - -1.1838e-05
     - -1.1897e-05
     - -1.0773e-05
     - -1.2627e-05
   * - lo_max
     - 
     - 8.0957e-06
     - 1.1449e-05
     - 1.0214e-05
     - 7.8878e-06
     - 1.1865e-05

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
     - 0.0266925 % of 0.8 V (at most 0.1) at ff_hot_low_vdd; 5 values from 0.0069697 to 0.026693
   * - settling
     - met
     - 0.326327 us (at most 2) at ss_hot cs=1p; 10 values from 0.19506 to 0.32633
   * - slew
     - met
     - 10.287 V/us (at least 2) at ss_hot cs=5p; 10 values from 10.287 to 23.689
   * - phase_margin
     - met
     - 57.1745 deg (at least 55) at ss_low_rc cs=1p; 10 values from 57.175 to 71.594
   * - supply_current
     - met
     - 12.627 uA (at most 20) at ff_high_rc; 5 values from 10.773 to 12.627
   * - gain_error
     - missed
     - 13.0828 % (at least -2, at most 2) at ff_cold; 5 values from -11.245 to 13.083, 5 outside
   * - conversion_tt
     - missed
     - 131.714 mV (at most 16) at ff_cold; 5 values from 111.58 to 131.71, 5 outside
   * - conversion
     - met
     - 0.904646 V (at least 0.64, at most 0.96) at ff_cold; 5 values from 0.71003 to 0.90465
   * - gain_error_corners
     - measured
     - -11.2304 % (no limit) at ss_hot; 5 values from -11.245 to 13.083
   * - ota_current_stretch
     - missed
     - 10.37 uA (at most 6) at ff_high_rc; 5 values from 8.5461 to 10.37, 5 outside
   * - testmux_read
     - met
     - 0.166 mV (at most 1) at ss_low_rc; 5 values from 0.041 to 0.166
   * - testmux_off
     - met
     - 0.000426923 mV (at most 10) at ff_hot_low_vdd; 5 values from 5.8264e-06 to 0.00042692
   * - comparator_idle_hi
     - met
     - 1.18646e-05 V (at most 0.1) at ff_high_rc; 5 values from 7.8878e-06 to 1.1865e-05
   * - comparator_idle_lo
     - met
     - 1.18646e-05 V (at most 0.1) at ff_high_rc; 5 values from 7.8878e-06 to 1.1865e-05
   * - ota_x_headroom
     - met
     - 0.437709 V (at least 0.2) at ss_low_rc; 5 values from 0.43771 to 0.89145
   * - ota_y_headroom
     - met
     - 0.221427 V (at least 0.15) at ff_cold; 5 values from 0.22143 to 0.26386
   * - ota_gm
     - met
     - 207.644 uS (at least 200) at ff_hot_low_vdd; 5 values from 207.64 to 259.29
   * - ota_gain
     - missed
     - 57.2255 dB (at least 60) at ff_hot_low_vdd; 5 values from 57.225 to 61.907, 3 outside
   * - comparator_offset_hi
     - measured
     - 2.50135 mV (no limit) at ss_hot; 5 values from 2.4996 to 3.5018
   * - comparator_offset_lo
     - measured
     - 1.5052 mV (no limit) at ss_hot; 5 values from 1.5024 to 2.5015
