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

The figures were made by ``make crossings`` on commit 741532e, which ran
``signoff sim build/crossings.toml ota_dc loop settling linearity comparator testmux power --corner
ss_hot,ff_cold,ff_hot_low_vdd,ss_low_rc,ff_high_rc --samples 0`` in 534 s of wall time, on the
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
     - 2220.8
     - 2277.8
     - 1766.9
     - 1968.1
     - 1840.2
   * - follower_vsd_v
     - 
     - 0.56705
     - 0.52883
     - 0.36845
     - 0.87312
     - 0.21963
   * - gain_db
     - 
     - 66.93
     - 67.15
     - 64.944
     - 65.881
     - 65.297
   * - gain_droop_pct
     - 
     - 38.932
     - 10.085
     - 38.841
     - 27.582
     - 15.012
   * - gain_min_db
     - ota_gain at least 60
     - 62.646
     - 66.227
     - 60.674
     - 63.078
     - 63.884
   * - gm_mid
     - 
     - 0.00026995
     - 0.00035194
     - 0.0002199
     - 0.00028478
     - 0.00023142
   * - gm_min_us
     - ota_gm at least 200
     - 268.06
     - 348.73
     - 218.35
     - 282.18
     - 229.76
   * - gm_us
     - 
     - 269.95
     - 351.94
     - 219.9
     - 284.78
     - 231.42
   * - i10
     - 
     - 3.7543e-06
     - 5.8281e-06
     - 2.6745e-06
     - 4.3378e-06
     - 2.7377e-06
   * - i50
     - 
     - 4.4743e-05
     - 9.1191e-05
     - 3.7284e-05
     - 5.206e-05
     - 3.9057e-05
   * - in50
     - 
     - -4.6859e-05
     - -9.3051e-05
     - -4.2693e-05
     - -5.1949e-05
     - -5.0718e-05
   * - iout_10mv_ua
     - 
     - 3.7543
     - 5.8281
     - 2.6745
     - 4.3378
     - 2.7377
   * - iout_50mv_ua
     - 
     - 44.743
     - 91.191
     - 37.285
     - 52.06
     - 39.057
   * - iout_m50mv_ua
     - 
     - -46.858
     - -93.051
     - -42.693
     - -51.949
     - -50.718
   * - iq_ua
     - ota_current_stretch at most 6
     - 14.63
     - 14.895
     - 14.809
     - 13.858
     - 15.32
   * - m1_vsd_v
     - 
     - 0.24837
     - 0.33067
     - 0.19155
     - 0.43937
     - 0.14076
   * - nfollower_vds_v
     - 
     - 0.22797
     - 0.30562
     - 0.20587
     - 0.3922
     - 0.14351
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
     - 0.36804
     - 0.29928
     - 0.43552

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
     - 57.736
     - 57.824
     - 55.424
     - 56.677
     - 55.929
   * - fc (cs=1p)
     - 
     - 9.7903e+05
     - 1.4867e+06
     - 9.4256e+05
     - 1.2105e+06
     - 8.4635e+05
   * - fc_mhz (cs=1p)
     - 
     - 0.97903
     - 1.4867
     - 0.94256
     - 1.2105
     - 0.84635
   * - loop_gain_db (cs=1p)
     - 
     - 57.736
     - 57.824
     - 55.424
     - 56.677
     - 55.929
   * - phc (cs=1p)
     - 
     - -108.89
     - -113.08
     - -106.84
     - -109.91
     - -104.63
   * - pm_deg (cs=1p)
     - phase_margin at least 55
     - 71.109
     - 66.922
     - 73.159
     - 70.089
     - 75.365
   * - dc_gain_db (cs=5p)
     - 
     - 54.791
     - 55.207
     - 51.938
     - 53.372
     - 54.007
   * - fc (cs=5p)
     - 
     - 7.2378e+05
     - 1.0471e+06
     - 6.5695e+05
     - 8.4932e+05
     - 6.2422e+05
   * - fc_mhz (cs=5p)
     - 
     - 0.72378
     - 1.0471
     - 0.65695
     - 0.84932
     - 0.62422
   * - loop_gain_db (cs=5p)
     - 
     - 54.791
     - 55.207
     - 51.938
     - 53.372
     - 54.007
   * - phc (cs=5p)
     - 
     - -104.02
     - -106.33
     - -101.73
     - -104.02
     - -100.8
   * - pm_deg (cs=5p)
     - phase_margin at least 55
     - 75.981
     - 73.673
     - 78.275
     - 75.985
     - 79.203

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
     - 0.63363
     - 0.41287
     - 0.69159
     - 0.43804
     - 0.81733
   * - slew_v_per_us (cs=1p)
     - slew at least 2.0
     - 3.5671
     - 7.1339
     - 4.4763
     - 4.6631
     - 4.9104
   * - sns_down_mv (cs=1p)
     - 
     - -8.9409
     - -19.908
     - -9.395
     - -6.8394
     - -9.897
   * - sns_max (cs=1p)
     - 
     - 0.77969
     - 0.75258
     - 0.7523
     - 0.75229
     - 0.77982
   * - sns_min (cs=1p)
     - 
     - 0.59095
     - 0.57995
     - 0.59051
     - 0.59303
     - 0.59
   * - sns_pre (cs=1p)
     - 
     - 0.59989
     - 0.59985
     - 0.5999
     - 0.59987
     - 0.5999
   * - sns_up_mv (cs=1p)
     - 
     - 179.8
     - 152.73
     - 152.4
     - 152.42
     - 179.93
   * - step_v (cs=1p)
     - 
     - -0.42342
     - -0.37548
     - -0.37489
     - -0.37492
     - -0.42352
   * - t20 (cs=1p)
     - 
     - 1.0074e-05
     - 1.0046e-05
     - 1.0061e-05
     - 1.0056e-05
     - 1.0064e-05
   * - t20_ns (cs=1p)
     - 
     - 73.86
     - 46.12
     - 61.31
     - 55.67
     - 64.2
   * - t80 (cs=1p)
     - 
     - 1.0145e-05
     - 1.0078e-05
     - 1.0112e-05
     - 1.0104e-05
     - 1.0116e-05
   * - t80_ns (cs=1p)
     - 
     - 145.08
     - 77.7
     - 111.56
     - 103.91
     - 115.95
   * - vfinal (cs=1p)
     - 
     - 0.4781
     - 0.52692
     - 0.52684
     - 0.52693
     - 0.47813
   * - vstart (cs=1p)
     - 
     - 0.90152
     - 0.9024
     - 0.90173
     - 0.90185
     - 0.90165
   * - settle_us (cs=5p)
     - settling at most 2.0
     - 0.67866
     - 0.57838
     - 1.0122
     - 0.66606
     - 1.2135
   * - slew_v_per_us (cs=5p)
     - slew at least 2.0
     - 2.7514
     - 7.1723
     - 3.993
     - 4.4906
     - 2.464
   * - sns_down_mv (cs=5p)
     - 
     - -136
     - -186.4
     - -179.37
     - -182.99
     - -130.43
   * - sns_max (cs=5p)
     - 
     - 0.6005
     - 0.60054
     - 0.60061
     - 0.60064
     - 0.60041
   * - sns_min (cs=5p)
     - 
     - 0.4639
     - 0.41345
     - 0.42053
     - 0.41688
     - 0.46947
   * - sns_pre (cs=5p)
     - 
     - 0.5999
     - 0.59985
     - 0.59991
     - 0.59987
     - 0.5999
   * - sns_up_mv (cs=5p)
     - 
     - 0.5969
     - 0.6846
     - 0.7019
     - 0.7658
     - 0.5085
   * - step_v (cs=5p)
     - 
     - 0.2867
     - 0.52919
     - 0.52934
     - 0.52959
     - 0.28631
   * - t20 (cs=5p)
     - 
     - 1.0058e-05
     - 1.0048e-05
     - 1.0068e-05
     - 1.0059e-05
     - 1.0056e-05
   * - t20_ns (cs=5p)
     - 
     - 58.24
     - 48.29
     - 68.02
     - 59.33
     - 56.45
   * - t80 (cs=5p)
     - 
     - 1.0121e-05
     - 1.0093e-05
     - 1.0148e-05
     - 1.013e-05
     - 1.0126e-05
   * - t80_ns (cs=5p)
     - 
     - 120.76
     - 92.56
     - 147.56
     - 130.09
     - 126.17
   * - vfinal (cs=5p)
     - 
     - 1.1885
     - 1.432
     - 1.4314
     - 1.4318
     - 1.1883
   * - vstart (cs=5p)
     - 
     - 0.90179
     - 0.90285
     - 0.90202
     - 0.9022
     - 0.90196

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
     - 111.52
     - 132.04
     - 131.36
     - 131.79
     - 111.73
   * - gain_error_pct
     - gain_error -2 to 2; gain_error_corners reported
     - -11.201
     - 13.142
     - 13.071
     - 13.11
     - -11.232
   * - inl_pct
     - nonlinearity at most 0.1
     - 0.0052797
     - 0.0088239
     - 0.019743
     - 0.013399
     - 0.0056117
   * - span_v
     - conversion 0.64 to 0.96
     - 0.71038
     - 0.90513
     - 0.90452
     - 0.90486
     - 0.71014
   * - vsample
     - 
     - 0.4781..1.1885
     - 0.52692..1.432
     - 0.52684..1.4314
     - 0.52693..1.4318
     - 0.47813..1.1883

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
     - 0.5009
     - 1.4996
     - 1.5012
     - 1.5012
     - 1.5002
   * - cmp_hi_trip_v
     - 
     - 0.9505
     - 0.9515
     - 0.9515
     - 0.9515
     - 0.9515
   * - cmp_lo_offset_mv
     - comparator_offset_lo reported
     - 0.50405
     - 0.5012
     - 0.50195
     - 0.50195
     - 0.5006
   * - cmp_lo_trip_v
     - 
     - 0.8505
     - 0.8505
     - 0.8505
     - 0.8505
     - 0.8505
   * - m_hi
     - 
     - -3.1631e-08..1.71
     - 1.4263e-09..1.89
     - -8.5128e-09..1.71
     - -1.3392e-07..1.71
     - 2.5007e-08..1.89
   * - m_lo
     - 
     - -1.5774e-07..1.71
     - 5.8546e-09..1.89
     - 3.6627e-08..1.71
     - 6.4445e-08..1.71
     - 3.4491e-08..1.89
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
     - 0.81083
     - 0.78656
     - 0.78634
     - 0.78653
     - 0.81074
   * - m_vob
     - 
     - 0.98844
     - 1.0129
     - 1.0125
     - 1.0128
     - 0.98829
   * - resolution_mv
     - 
     - 1.0035
     - 1.0014
     - 1.0009
     - 1.0011
     - 1.001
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
     - 0.143
     - 0.0411
     - 0.0667
     - 0.1657
     - 0.0493
   * - atest_off_mv
     - testmux_off at most 10
     - 3.6171e-05
     - 5.8641e-06
     - 0.00044129
     - 6.4109e-06
     - 0.00042608
   * - v_node
     - 
     - 0.59854..0.93416
     - 0.59977..0.9795
     - 0.59964..0.97917
     - 0.46126..0.9794
     - 0.59974..0.93111
   * - v_pin
     - 
     - 3.6171e-08..0.93406
     - 5.8641e-09..0.97948
     - 4.4129e-07..0.97912
     - 6.4109e-09..0.97924
     - 4.2608e-07..0.93114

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
     - 8.2715e-06
     - 1.1818e-05
     - 1.032e-05
     - 6.9623e-06
     - 1.1784e-05
   * - cmp_lo_max_v
     - comparator_idle_lo at most 0.1
     - 8.2715e-06
     - 1.1818e-05
     - 1.032e-05
     - 6.9623e-06
     - 1.1784e-05
   * - hi_max
     - 
     - 8.2715e-06
     - 1.1818e-05
     - 1.032e-05
     - 6.9623e-06
     - 1.1784e-05
   * - idd_ua
     - supply_current at most 20
     - 16.935
     - 17.202
     - 17.044
     - 16.126
     - 17.633
   * - isup
     - 
     - -1.6935e-05
     - -1.7202e-05
     - -1.7044e-05
     - -1.6126e-05
     - -1.7633e-05
   * - lo_max
     - 
     - 8.2715e-06
     - 1.1818e-05
     - 1.032e-05
     - 6.9623e-06
     - 1.1784e-05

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
     - 0.0197428 % of 0.8 V (at most 0.1) at ff_hot_low_vdd; 5 values from 0.0052797 to 0.019743
   * - settling
     - met
     - 1.21346 us (at most 2) at ff_high_rc cs=5p; 10 values from 0.41287 to 1.2135
   * - slew
     - met
     - 2.46395 V/us (at least 2) at ff_high_rc cs=5p; 10 values from 2.464 to 7.1723
   * - phase_margin
     - met
     - 66.9221 deg (at least 55) at ff_cold cs=1p; 10 values from 66.922 to 79.203
   * - supply_current
     - met
     - 17.6333 uA (at most 20) at ff_high_rc; 5 values from 16.126 to 17.633
   * - gain_error
     - missed
     - 13.1419 % (at least -2, at most 2) at ff_cold; 5 values from -11.232 to 13.142, 5 outside
   * - conversion_tt
     - missed
     - 132.045 mV (at most 16) at ff_cold; 5 values from 111.52 to 132.04, 5 outside
   * - conversion
     - met
     - 0.905127 V (at least 0.64, at most 0.96) at ff_cold; 5 values from 0.71014 to 0.90513
   * - gain_error_corners
     - measured
     - -11.2014 % (no limit) at ss_hot; 5 values from -11.232 to 13.142
   * - ota_current_stretch
     - missed
     - 15.3202 uA (at most 6) at ff_high_rc; 5 values from 13.858 to 15.32, 5 outside
   * - testmux_read
     - met
     - 0.1657 mV (at most 1) at ss_low_rc; 5 values from 0.0411 to 0.1657
   * - testmux_off
     - met
     - 0.000441292 mV (at most 10) at ff_hot_low_vdd; 5 values from 5.8641e-06 to 0.00044129
   * - comparator_idle_hi
     - met
     - 1.18177e-05 V (at most 0.1) at ff_cold; 5 values from 6.9623e-06 to 1.1818e-05
   * - comparator_idle_lo
     - met
     - 1.18177e-05 V (at most 0.1) at ff_cold; 5 values from 6.9623e-06 to 1.1818e-05
   * - ota_x_headroom
     - met
     - 0.396429 V (at least 0.2) at ss_low_rc; 5 values from 0.39643 to 0.84543
   * - ota_y_headroom
     - met
     - 0.299277 V (at least 0.15) at ss_low_rc; 5 values from 0.29928 to 0.43552
   * - ota_gm
     - met
     - 218.352 uS (at least 200) at ff_hot_low_vdd; 5 values from 218.35 to 348.73
   * - ota_gain
     - met
     - 60.6737 dB (at least 60) at ff_hot_low_vdd; 5 values from 60.674 to 66.227
   * - comparator_offset_hi
     - measured
     - 0.5009 mV (no limit) at ss_hot; 5 values from 0.5009 to 1.5012
   * - comparator_offset_lo
     - measured
     - 0.50405 mV (no limit) at ss_hot; 5 values from 0.5006 to 0.50405
