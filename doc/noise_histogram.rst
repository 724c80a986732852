.. Written by model/records.py (make noise_histogram). Do not edit.

Noise histogram of the model
============================

This record was made by ``make noise_histogram`` on commit 90eaf97.
At each corner the model bench ran at 85 C, as the noise row does, and
4096 conversions at Cs = 5 pF were drawn with seed 1, one
normal draw for each of the transfer, reset and plate terms, sized by the model's
noise. Charges are referred to the sensor in fF. The model's noise is an estimate
from .noise of the blocks and kT/C, as the noise bench's is.

The results are given in the following table, against the noise row of 1 fF rms.

=============  ========  =====  ======  =========  ==========  ===
Corner         Transfer  Reset  Plates  Model rms  Sample rms  Row
=============  ========  =====  ======  =========  ==========  ===
tt, 85 C       0.737     0.152  0.278   0.802      0.805       met
ss_cold, 85 C  0.784     0.175  0.286   0.853      0.856       met
ff_hot, 85 C   0.681     0.135  0.270   0.745      0.748       met
=============  ========  =====  ======  =========  ==========  ===

.. image:: noise_histogram.png
