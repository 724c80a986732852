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
schematic, in the CI run on a clean clone of commit 20a63b8, unless a row names
another run.

The findings, their fixes and their coverage are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 26 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Slew at ss_cold with the first budget: 8 uA and Gm 120 uS gave 1.1 to 1.8 V/us on the 0.29 V step.
     - Blocks a binding row
     - OTA sized on this case: Gm of 200 uS or more at every corner, K = 2 output mirror, 0.6 uA branches.
     - ``settling`` at ss_cold, cs = 5p: 3.52 V/us against 2. ``ota_dc``: Gm 225 to 237 uS, output current +35.5 and -35.2 uA at +50 and -50 mV (tt).
   * - DR-2
     - PMOS FVF node within 60 mV of vdd at ss_cold with ``pfet_01v8``.
     - Blocks binding rows
     - ``pfet_01v8_lvt`` input pair and followers, hvt shunts.
     - ``ota_dc``: vdd less the FVF node 0.44 V at ss_cold, NMOS FVF node 0.22 V. The slow-cold crossing run is pending.
   * - DR-3
     - Set-reset latches idle at mid-rail outside self-test.
     - Blocks supply_current
     - Latches held reset and StrongARMs in precharge while ``st_en`` is low.
     - ``power``: ``cmp_hi`` and ``cmp_lo`` at most 13 uV at every corner, supply 11.64 uA at tt.
   * - DR-4
     - Reset runs the OTA open loop into the vrst path, Gm R near 1.5 at ss_cold.
     - Costs margin
     - Wide ``nfet_01v8_lvt`` beside the reset gate, 313 ohm at ss_cold in a DC block run of the switch network, so Gm (Ron + 200 ohm) is 0.12 with the ``ota_dc`` Gm.
     - ``offset``: -0.30 mV at tt. ``selftest``: 0 pF step at 0.8997 V (tt), 10 of 10 mismatch samples pass. ``noise``: reset term 0.16 fF. The offset spread is 40 mV at 3 sigma (``offset``, 20 samples), so the 0 pF step keeps only about 10 mV of the window at 3 sigma.
   * - DR-5
     - Noise budget without the topology's excess noise, the reset-phase term and the corner's gain.
     - Can block noise
     - ``noise`` bench adds transfer .noise, reset .noise of v(vout, sns) and plate kT/C and divides by the gain of two conversions.
     - ``noise``: 2.07 to 2.40 fF against 1.0, still open and pending. The excess factor is near 50, not 5 (design failures, note 12).
   * - DR-6
     - Default reltol allows 1.3 mV of solver error against a 0.2 mV band.
     - False pass or fail
     - reltol 1e-5, vntol 1e-7, chgtol 1e-16, 5 ns maximum step.
     - ``make convergence`` at reltol 1e-6 on commit 64fe1f7, every corner: settling moves at most 1.5%, nonlinearity at most 2.2e-6 points.
   * - DR-7
     - Sense-node channel of the test mux leaks into ``sns`` at ff_hot.
     - Costs margin
     - T-switch with its middle node at ``vcm`` when off.
     - ``settling`` at ff_hot, cs = 5p, mux present and off: 0.347 us. The off channel leaks about 0.3 pA at ff_hot in a block run of the test mux.
   * - DR-8
     - Phase margin at the raised Gm with slow internal poles.
     - Costs margin
     - L near 0.5 um in the NMOS signal path, output mirrors no longer than 2 and 3 um.
     - ``loop``: 65.4 to 74.1 deg, crossover 2.98 MHz at tt with cs = 1p.
   * - DR-9
     - Reset inside a transfer spoils a conversion, and an open sensor passes self-test.
     - Cosmetic
     - Documented in the datasheet, and the tester also reads one conversion on ``atest``.
     - Pending: the logic bench case and the datasheet come later. The ``atest`` reading is covered by R2-1.
   * - R2-1
     - No bench enables the test mux, and a plain NMOS in its ``vout`` channel is nearly off at 0.9 V and ss_cold.
     - Costs a test escape
     - ``nfet_01v8_lvt`` in the ``vout`` channel. The ``testmux`` bench reads every code into 20 pF with 100 Mohm at every corner, and the rows testmux_read and testmux_off keep it.
     - ``testmux``: ``atest`` within 0.143 mV of its node (ss_cold), 0.4 uV when disabled.
   * - R2-2
     - The bias layout has no DRC or LVS check of its own.
     - Costs a test escape
     - The drawn bias is judged in a configuration of kind analog, either its own or one cell holding both ``ota`` and ``bias``.
     - Pending: layout comes later, and the rule stands in the pending entry for the bias layout.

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
