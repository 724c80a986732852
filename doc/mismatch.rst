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

The figures were made on commit 741532e by ``signoff sim
build/mismatch.toml BENCH --corner tt,ss_cold,ff_hot``, run for offset and
selftest and then for comparator as ``make mismatch`` runs it, on the
extracted ``ota`` and ``bias`` and the schematics of the other cells, in
2230 s of wall time.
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
     - 0.8611
     - 6.945
     - 20.83
   * - offset_mismatch
     - ss_cold
     - 20
     - -65.44
     - 6.928
     - 20.78
   * - offset_mismatch
     - ff_hot
     - 20
     - 80.59
     - 7.268
     - 21.8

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
     - 0.7006
     - 1.687
     - 5.06
   * - comparator_hi_mismatch
     - ss_cold
     - 10
     - 0.6008
     - 1.792
     - 5.376
   * - comparator_hi_mismatch
     - ff_hot
     - 10
     - 1
     - 1.65
     - 4.951
   * - comparator_lo_mismatch
     - tt
     - 10
     - -0.2982
     - 1.619
     - 4.858
   * - comparator_lo_mismatch
     - ss_cold
     - 10
     - -0.5986
     - 1.523
     - 4.57
   * - comparator_lo_mismatch
     - ff_hot
     - 10
     - -0.09793
     - 1.505
     - 4.516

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
     - 0.90095
     - 7.107
     - 21.32
     - 29.63
     - 27.73
   * - ss_cold
     - 0.90094
     - 7.118
     - 21.35
     - 29.59
     - 27.71
   * - ff_hot
     - 0.90113
     - 7.395
     - 22.18
     - 28.94
     - 26.69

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
     - -19.97259 mV (no limit) at tt, 3sigma of 20 samples; 6 values from -86.225 to 102.39
   * - comparator_hi_mismatch
     - measured
     - -4.358965 mV (no limit) at tt, 3sigma of 10 samples; 6 values from -4.7756 to 5.9771
   * - comparator_lo_mismatch
     - measured
     - -5.15627 mV (no limit) at tt, 3sigma of 10 samples; 6 values from -5.1686 to 4.5598
   * - selftest_zero_window
     - met
     - 0.9233103 V (at least 0.865, at most 0.935) at ff_hot, 3sigma of 10 samples; 6 values from 0.87894 to 0.92331

6 Failures
----------

Every run finished and every sampled figure was recorded.
