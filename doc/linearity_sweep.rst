.. Written by model/sweep_histogram.py (make linearity_sweep). Do not edit.

Linearity sweep of the model
============================

This record was made by ``make linearity_sweep`` on commit f215e67.
The model's settled output was computed at 41 sensor values, 1 to 5 pF in 0.1 pF
steps, at each corner, with the parameters that the model bench took from block
simulations at that corner. INL is the largest distance from the best-fit line as
a percentage of vexc, and gain error is the slope against 0.2 V/pF, as in the
linearity bench. The last column is the model against the five conversions on
transistors that the same run made.

The results at each corner are given in the following table.

=======  ==============  =======  ========  ========================
Corner   Gain error (%)  INL (%)  Span (V)  Model - transistors (mV)
=======  ==============  =======  ========  ========================
tt       -0.154          0.0077   0.7988    0.007
ss_cold  -11.195         0.0057   0.7104    0.007
ff_hot   13.108          0.0123   0.9048    0.005
=======  ==============  =======  ========  ========================

The fitted parameters are given in the following table (capacitors in pF, sense-node
parasitic in fF, Gm in uS, injected charge in fC, OTA input noise in nV/rtHz).

=======  =====  =====  =====  =========  =====  ===  =======  ======  =====
Corner   Cf     Cb     Ct     Parasitic  C out  Gm   Gm loop  q inj   Noise
=======  =====  =====  =====  =========  =====  ===  =======  ======  =====
tt       4.000  3.000  1.000  94         12.31  277  384      -0.437  28.3
ss_cold  4.498  3.373  1.124  96         13.56  302  423      -0.367  24.6
ff_hot   3.530  2.647  0.882  94         11.14  235  313      -0.511  32.6
=======  =====  =====  =====  =========  =====  ===  =======  ======  =====

.. image:: linearity_sweep.png
