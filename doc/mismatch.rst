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

The figures were made on commit 67395fd by ``signoff sim
build/mismatch.toml BENCH --corner tt,ss_cold,ff_hot``, run for offset and
selftest and then for comparator as ``make mismatch`` runs it, on the
extracted ``ota`` and ``bias`` and the schematics of the other cells, in
3585 s of wall time.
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
     - -0.6022
     - 5.539
     - 16.62
   * - offset_mismatch
     - ss_cold
     - 20
     - -66.92
     - 5.521
     - 16.56
   * - offset_mismatch
     - ff_hot
     - 20
     - 79.07
     - 5.817
     - 17.45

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
     - 0.7013
     - 1.687
     - 5.061
   * - comparator_hi_mismatch
     - ss_cold
     - 10
     - 0.6014
     - 1.792
     - 5.377
   * - comparator_hi_mismatch
     - ff_hot
     - 10
     - 1.002
     - 1.65
     - 4.95
   * - comparator_lo_mismatch
     - tt
     - 10
     - -0.2976
     - 1.619
     - 4.858
   * - comparator_lo_mismatch
     - ss_cold
     - 10
     - -0.5983
     - 1.524
     - 4.571
   * - comparator_lo_mismatch
     - ff_hot
     - 10
     - -0.1969
     - 1.566
     - 4.699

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
     - 0.89955
     - 5.984
     - 17.95
     - 31.59
     - 32.5
   * - ss_cold
     - 0.89951
     - 6.001
     - 18
     - 31.51
     - 32.49
   * - ff_hot
     - 0.89964
     - 6.271
     - 18.81
     - 30.83
     - 31.54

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
     - -17.22064 mV (no limit) at tt, 3sigma of 20 samples; 6 values from -83.48 to 96.524
   * - comparator_hi_mismatch
     - measured
     - -4.359359 mV (no limit) at tt, 3sigma of 10 samples; 6 values from -4.7754 to 5.9781
   * - comparator_lo_mismatch
     - measured
     - -5.155287 mV (no limit) at tt, 3sigma of 10 samples; 6 values from -5.1698 to 4.56
   * - selftest_zero_window
     - met
     - 0.8808285 V (at least 0.865, at most 0.935) at ff_hot, 3sigma of 10 samples; 6 values from 0.88083 to 0.91846

6 Failures
----------

Every run finished and every sampled figure was recorded.
