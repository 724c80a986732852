.. ------------------------------------------------------------------------------
.. leakage.rst              written by scripts/leakage.py (make leakage)
.. ------------------------------------------------------------------------------

khucap leaking sensor
=====================

A humidity film or a wet electrode puts a resistance across the sensor,
between ``exc`` and ``sns``. The charge amplifier holds the sense node at
``vcm``, so the current through that resistance ends on the feedback
capacitor and shifts the sampled output. This record gives the shift at a
3 pF sensor beside a formula for it.

1 Run
-----

The figures were made by ``make leakage`` on commit 60c1336, which ran
``signoff sim build/leakage.toml leakage --corner tt --at rleak=...
--at vexc=...`` for R = 1 Gohm, 100 Mohm and vexc = 0.6, 0.8 V in 53 s
of wall time, on the extracted ``ota`` and ``bias`` and the schematics of
the other cells. The configuration is ``signoff/khucap.toml`` with the bench
of ``benches/leakage.toml`` appended. Each run converts once with the leak
and once with the resistor open (the reference), from the same start, reads
the output at the ADC sample and 1 us before it, and converts once more
without the leak at Cs = 4 pF for the charge gain.

2 Formula
---------

The sense switch opens at the end of ``ph1e``, and every charge that the leak
brings to the sense node after that ends on Cf. Up to the ``ph2`` edge
``exc`` is at ``vexc`` (driven during ``ph1``, floating after it), and a
current (vexc - vcm) / R flows in. From the ``ph2`` edge to the ADC sample
``exc`` is at ``vss``, and vcm / R flows out. The shift of the sampled output
is therefore

    dV = [vcm (t_adc - t_ph2) - (vexc - vcm) (t_ph2 - t_ph1e)] / (R Cf)

with Cf = 4 pF, t_ph2 - t_ph1e = 0.5 us and t_adc - t_ph2 = 9.5 us. The
second term is the interval before the ``ph2`` edge, and it vanishes at
vexc = vcm.

3 Figures
---------

The sampled output with and without the leak is given below, with the shift
beside the formula. The shift is also given as the sensor change that would
move the output as far, through the charge gain of the run.

.. list-table::
   :header-rows: 1

   * - R
     - vexc (V)
     - Reference (V)
     - With leak (V)
     - Shift (mV)
     - Shift as Cs (fF)
     - Formula (mV)
     - Difference (%)
   * - 1 Gohm
     - 0.8
     - 0.89975
     - 0.90112
     - 1.37
     - 6.863
     - 1.4
     - -2.11
   * - 1 Gohm
     - 0.6
     - 0.89974
     - 0.90113
     - 1.398
     - 9.335
     - 1.425
     - -1.90
   * - 100 Mohm
     - 0.8
     - 0.89975
     - 0.91345
     - 13.7
     - 68.62
     - 14
     - -2.12
   * - 100 Mohm
     - 0.6
     - 0.89974
     - 0.91371
     - 13.98
     - 93.34
     - 14.25
     - -1.92

With vexc away from vcm the formula is within 2.12% of the run, and the
transfer term alone, vcm (t_adc - t_ph2) / (R Cf), is up to 3.84% off.

The interval term is checked below. The shift of each run less that of the
run at vexc = vcm is set beside the term counted from the end of ``ph1e``
and from the end of ``ph1``.

.. list-table::
   :header-rows: 1

   * - R
     - vexc (V)
     - Measured (mV)
     - From ph1e (mV)
     - From ph1 (mV)
   * - 1 Gohm
     - 0.8
     - -0.0275
     - -0.025
     - -0.02
   * - 100 Mohm
     - 0.8
     - -0.274
     - -0.25
     - -0.2

The measured move differs from the term counted from the end of ``ph1e`` by
+9.6 to +10.0%.

The slope of the shift just before the sample is given below beside
vcm / (R Cf), with the time of ramp by which the run falls short of the
formula.

.. list-table::
   :header-rows: 1

   * - R
     - vexc (V)
     - Slope (mV/us)
     - vcm / (R Cf) (mV/us)
     - Difference (%)
     - Lag (ns)
   * - 1 Gohm
     - 0.8
     - 0.1497
     - 0.15
     - -0.20
     - 198
   * - 1 Gohm
     - 0.6
     - 0.1498
     - 0.15
     - -0.13
     - 181
   * - 100 Mohm
     - 0.8
     - 1.498
     - 1.5
     - -0.13
     - 198
   * - 100 Mohm
     - 0.6
     - 1.497
     - 1.5
     - -0.20
     - 182

The slope is within 0.20% of vcm / (R Cf), so the leak current and Cf are as
the formula takes them. The shortfall is 181 to 198 ns of ramp and differs by
at most 1 ns between the resistances at one vexc, so the sampled output trails
the integrated charge by that time. The charge gain of the runs is 0.99833 to
0.9984 of its nominal vexc / 4 pF.

4 Result
--------

The run confirms the formula of section 2, with the interval before the
``ph2`` edge counted from the end of ``ph1e``. The sampled output falls 1.9 to
2.1% below it, by the lag of the output.

The shifts at vexc = 0.8 V are listed below.

.. list-table::
   :header-rows: 1

   * - R
     - vexc (V)
     - Shift (mV)
     - Shift as Cs (fF)
   * - 1 Gohm
     - 0.8
     - 1.37
     - 6.863
   * - 100 Mohm
     - 0.8
     - 13.7
     - 68.62
