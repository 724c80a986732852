.. ------------------------------------------------------------------------------
.. design_review.rst          review findings and their coverage
.. ------------------------------------------------------------------------------

khucap design review
====================

1 Findings
----------

The plan was reviewed twice before design. The first review worked cases of
ordinary operation, of limits and mode changes, and of the budgets through the plan
by hand (DR-1 to DR-9). The second worked two further cases through the plan and
the specification (R2-1, R2-2). Each finding was then simulated in the built
circuit. The figures below come from ``signoff run signoff/khucap.toml`` on the
schematic at the commit that carries this table, unless a row names another run.

The findings, their fixes and their coverage are given in the following table.

DR_TABLE

2 Checked and found sound
-------------------------

The first review also checked charge conservation and the sign of the transfer,
the self-test levels and codes, clock ordering and non-overlap, the sense-node
jump at the transfer edge, the output range over the MIM spread, reset kT/C, the
INL from beta changing with Cs, StrongARM operation at 0.7 to 1.1 V, the absence
of a zero-current state in the mirror-fed FVF loops, and the CI time. The built
circuit agrees with the sign, levels and range: the self-test steps sample at
0.700, 0.900 and 1.099 V at typical (``selftest`` bench) and the span is 0.71 to
0.90 V over the corners (``linearity`` bench).
