.. Written by model/sweep_histogram.py (make noise_histogram). Do not edit.

Noise histogram of the model
============================

This record was made by ``make noise_histogram`` on commit f215e67.
At each corner the model bench ran at 85 C, as the noise row does, and
4096 conversions at Cs = 5 pF were drawn with seed 1, one
normal draw for each of the transfer, reset and plate terms, sized by the model's
noise. Charges are referred to the sensor in fF. The model's noise is an estimate
from .noise of the blocks and kT/C, as the noise bench's is.

The results are given in the following table, against the noise row of 1 fF rms.

=============  ========  =====  ======  =========  ==========  ===
Corner         Transfer  Reset  Plates  Model rms  Sample rms  Row
=============  ========  =====  ======  =========  ==========  ===
tt, 85 C       0.786     0.153  0.278   0.847      0.851       met
ss_cold, 85 C  0.828     0.175  0.286   0.894      0.897       met
ff_hot, 85 C   0.733     0.137  0.270   0.793      0.796       met
=============  ========  =====  ======  =========  ==========  ===

.. image:: noise_histogram.png
