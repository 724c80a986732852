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

The figures were made by ``make leakage`` on commit 352ead2, which ran
``signoff sim build/leakage.toml leakage --corner tt --at rleak=...
--at vexc=...`` for R = 1 Gohm, 100 Mohm and vexc = 0.6, 0.8 V in 56 s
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
     - 0.89972
     - 0.90109
     - 1.367
     - 6.847
     - 1.4
     - -2.34
   * - 1 Gohm
     - 0.6
     - 0.89971
     - 0.90111
     - 1.395
     - 9.313
     - 1.425
     - -2.13
   * - 100 Mohm
     - 0.8
     - 0.89972
     - 0.91339
     - 13.67
     - 68.46
     - 14
     - -2.36
   * - 100 Mohm
     - 0.6
     - 0.89971
     - 0.91366
     - 13.94
     - 93.12
     - 14.25
     - -2.15

With vexc away from vcm the formula is within 2.36% of the run, and the
transfer term alone, vcm (t_adc - t_ph2) / (R Cf), is up to 4.07% off.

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
     - -0.0274
     - -0.025
     - -0.02
   * - 100 Mohm
     - 0.8
     - -0.274
     - -0.25
     - -0.2

The measured move differs from the term counted from the end of ``ph1e`` by
+9.6%.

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
     - 0.1499
     - 0.15
     - -0.07
     - 219
   * - 1 Gohm
     - 0.6
     - 0.1497
     - 0.15
     - -0.20
     - 203
   * - 100 Mohm
     - 0.8
     - 1.498
     - 1.5
     - -0.13
     - 220
   * - 100 Mohm
     - 0.6
     - 1.497
     - 1.5
     - -0.20
     - 204

The slope is within 0.20% of vcm / (R Cf), so the leak current and Cf are as
the formula takes them. The shortfall is 203 to 220 ns of ramp and differs by
at most 1 ns between the resistances at one vexc, so the sampled output trails
the integrated charge by that time. The charge gain of the runs is 0.99833 to
0.99835 of its nominal vexc / 4 pF.

4 Result
--------

The run confirms the formula of section 2, with the interval before the
``ph2`` edge counted from the end of ``ph1e``. The sampled output falls 2.1 to
2.4% below it, by the lag of the output.

The shifts at vexc = 0.8 V are listed below.

.. list-table::
   :header-rows: 1

   * - R
     - vexc (V)
     - Shift (mV)
     - Shift as Cs (fF)
   * - 1 Gohm
     - 0.8
     - 1.367
     - 6.847
   * - 100 Mohm
     - 0.8
     - 13.67
     - 68.46
