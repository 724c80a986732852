.. ------------------------------------------------------------------------------
.. mismatch.rst             written by benches/mismatch.py (make mismatch)
.. ------------------------------------------------------------------------------

khucap mismatch
===============

Device mismatch moves the output offset of a conversion, the trip points of
the two StrongARM latches and the level of the self-test's zero step. These
figures come from fixed-seed samples at tt and at the two extreme corners.

1 Run
-----

The figures were made on commit 9476b57 for offset and selftest and 8eb8d1b for comparator by ``signoff sim -j 2
build/mismatch.toml BENCH --corner tt,ss_cold,ff_hot``, run for offset and
selftest and then for comparator as ``make mismatch`` runs it, on the
schematic netlists in 1360 s (offset and selftest, from the times of the run folders) and 1786 s of wall time.
The configuration is ``signoff/khucap.toml`` with the rows of
``benches/mismatch.toml`` appended. ``signoff sim`` runs the samples of a
row at each corner named by ``--corner``, and sample k uses seed k at every
corner, as the decks of the runs show.

The seeds found in the decks of the sample runs are listed below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Seeds
   * - comparator
     - tt
     - 1 to 10
   * - comparator
     - ss_cold
     - 1 to 10
   * - comparator
     - ff_hot
     - 1 to 10
   * - offset
     - tt
     - 1 to 20
   * - offset
     - ss_cold
     - 1 to 20
   * - offset
     - ff_hot
     - 1 to 20
   * - selftest
     - tt
     - 1 to 10
   * - selftest
     - ss_cold
     - 1 to 10
   * - selftest
     - ff_hot
     - 1 to 10

2 Output offset
---------------

The offset is the output at Cs = 3 pF less 0.9 V (``offset`` bench). Its
mean, sigma and 3 sigma in mV are given below.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Samples
     - Mean
     - Sigma
     - 3 sigma
   * - offset_mismatch
     - tt
     - 20
     - 0.6988
     - 11.28
     - 33.83
   * - offset_mismatch
     - ss_cold
     - 20
     - -65.62
     - 11.16
     - 33.48
   * - offset_mismatch
     - ff_hot
     - 20
     - 80.6
     - 11.82
     - 35.47

3 Comparator trip points
------------------------

Each trip point is the level of ``vout`` at which the latch's decision
changes, less its threshold (vthh for ``cmp_hi``, vthl for ``cmp_lo``),
found by the ``comparator`` bench inside the front end at the zero step.
A 1 pF bench capacitor on the sense plate sets ``vout``, and one fixture
strobe a conversion makes each decision. The search brackets the trip
point to 1 mV and takes the middle of the bracket.
Mean, sigma and 3 sigma in mV are
given below.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Samples
     - Mean
     - Sigma
     - 3 sigma
   * - comparator_hi_mismatch
     - tt
     - 10
     - 2.8
     - 1.338
     - 4.013
   * - comparator_hi_mismatch
     - ss_cold
     - 10
     - 2.301
     - 1.55
     - 4.649
   * - comparator_hi_mismatch
     - ff_hot
     - 10
     - 3.499
     - 1.563
     - 4.69
   * - comparator_lo_mismatch
     - tt
     - 10
     - 2.601
     - 2.079
     - 6.238
   * - comparator_lo_mismatch
     - ss_cold
     - 10
     - 2.302
     - 1.814
     - 5.442
   * - comparator_lo_mismatch
     - ff_hot
     - 10
     - 3.3
     - 1.875
     - 5.626

4 Self-test zero step
---------------------

The zero step must keep 15 mV to each window edge at 3 sigma, which is
the range of the row selftest_zero_window. The table gives its sampled
level at the ADC sample and the distance from the 3-sigma values to each
edge, in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (V)
     - Sigma
     - 3 sigma
     - To vthl
     - To vthh
   * - tt
     - 0.9029
     - 10.03
     - 30.1
     - 22.8
     - 17
   * - ss_cold
     - 0.90291
     - 9.951
     - 29.85
     - 23.05
     - 17.24
   * - ff_hot
     - 0.90302
     - 10.33
     - 30.99
     - 22.03
     - 15.99

5 Verdicts
----------

The verdict of ``signoff sim`` on each sampled row, at its worst corner, is
listed below. The self-test verdict must hold in every sample.

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Figure
   * - selftest_mismatch
     - met
     - 1 1 = pass (at least 1) at tt sample 1; 30 values from 1 to 1
   * - offset_mismatch
     - measured
     - -33.13296 mV (no limit) at tt, 3sigma of 20 samples; 6 values from -99.093 to 116.07
   * - comparator_hi_mismatch
     - measured
     - -1.213206 mV (no limit) at tt, 3sigma of 10 samples; 6 values from -2.3474 to 8.1896
   * - comparator_lo_mismatch
     - measured
     - -3.637368 mV (no limit) at tt, 3sigma of 10 samples; 6 values from -3.6374 to 8.9266
   * - selftest_zero_window
     - met
     - 0.9340085 V (at least 0.865, at most 0.935) at ff_hot, 3sigma of 10 samples; 6 values from 0.87203 to 0.93401

6 Failures
----------

Every run finished and every sampled figure was recorded.
