.. ------------------------------------------------------------------------------
.. mismatch.rst             written by scripts/mismatch.py (make mismatch)
.. ------------------------------------------------------------------------------

khucap mismatch
===============

Device mismatch moves the output offset of a conversion, the trip points of
the two StrongARM latches and the level of the self-test's zero step. These
figures come from fixed-seed samples at tt and at the two extreme corners.

1 Run
-----

The figures were made on commit 90b38b1 by ``signoff sim
build/mismatch.toml BENCH --corner tt,ss_cold,ff_hot``, run for offset and
selftest and then for comparator as ``make mismatch`` runs it, on the
extracted ``ota`` and ``bias`` and the schematics of the other cells, in
2955 s of wall time.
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
     - -4.174
     - 6.909
     - 20.73
   * - offset_mismatch
     - ss_cold
     - 20
     - -70.46
     - 6.911
     - 20.73
   * - offset_mismatch
     - ff_hot
     - 20
     - 75.33
     - 7.136
     - 21.41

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
     - 0.8003
     - 2.003
     - 6.008
   * - comparator_hi_mismatch
     - ss_cold
     - 10
     - 0.8005
     - 2.003
     - 6.008
   * - comparator_hi_mismatch
     - ff_hot
     - 10
     - 1.1
     - 2.119
     - 6.356
   * - comparator_lo_mismatch
     - tt
     - 10
     - 0.4018
     - 1.524
     - 4.572
   * - comparator_lo_mismatch
     - ss_cold
     - 10
     - 0.4019
     - 1.524
     - 4.572
   * - comparator_lo_mismatch
     - ff_hot
     - 10
     - 0.5021
     - 1.764
     - 5.293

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
     - 0.89379
     - 5.666
     - 17
     - 26.79
     - 39.21
   * - ss_cold
     - 0.89384
     - 5.672
     - 17.02
     - 26.82
     - 39.14
   * - ff_hot
     - 0.89351
     - 5.954
     - 17.86
     - 25.65
     - 38.63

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
     - -24.90154 mV (no limit) at tt, 3sigma of 20 samples; 6 values from -91.196 to 96.738
   * - comparator_hi_mismatch
     - measured
     - -5.207941 mV (no limit) at tt, 3sigma of 10 samples; 6 values from -5.256 to 7.4561
   * - comparator_lo_mismatch
     - measured
     - -4.170523 mV (no limit) at tt, 3sigma of 10 samples; 6 values from -4.7913 to 5.7954
   * - selftest_zero_window
     - met
     - 0.8756456 V (at least 0.865, at most 0.935) at ff_hot, 3sigma of 10 samples; 6 values from 0.87565 to 0.91137

6 Failures
----------

Every run finished and every sampled figure was recorded.
