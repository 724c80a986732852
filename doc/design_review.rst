.. ------------------------------------------------------------------------------
.. design_review.rst          review findings and their coverage
.. ------------------------------------------------------------------------------

khucap design review
====================

1 Findings
----------

The plan was reviewed before design, working cases of ordinary operation, of
limits and mode changes, and of the budgets through it by calculation (DR-1 to DR-9), and
a second time on two further cases (R2-1, R2-2). After the first build missed the
noise row, the revised noise plan was reviewed twice more by calculation (DR-10 to DR-20).
The built design then departed from the plan in one place, the test plates, which
are held at vss outside self-test instead of floating, and that change was
reviewed on its own by simulation (R4-1 to R4-3). Each finding was then simulated
in the built circuit. The review of the modes beyond the specification found
DR-21 to DR-27, and this table holds those built so far: DR-26 (supply ripple)
and DR-27 (reference range), whose figures come from the CI run on a clean clone
of commit 11188fc, and DR-21 (power-down), whose figures come from the CI run on
a clean clone of commit 362fa67. The review of the built design in an SoC found DR-28 to DR-31
(the plates in the gaps), whose figures come from the CI run on a clean clone of
commit f215e67.

Unless a row names another run, the figures below come from ``make test`` on
commit 57ab824, which ran ``signoff run`` on ``signoff/khucap.toml`` and
``signoff/core.toml``, and the CI runs on clean clones of commits 3ccad99 and 48fddde
wrote the same values. Rows that name the CI run of commit 741532e were taken after
the output mirrors were lengthened. In those runs ``ota`` and ``bias`` are the extracted netlists
of their drawn layouts, and the other cells are schematics with estimated wire
loads.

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
     - OTA sized on this case: Gm of 200 uS or more at every corner (project row ``ota_gm``).
     - ``settling`` at ss_cold, cs = 5p: 3.15 V/us against 2. ``ota_dc``: Gm at least 241 to 345 uS, output current +66 and -68 uA at +50 and -50 mV (tt).
   * - DR-2
     - PMOS FVF node within 60 mV of vdd at ss_cold with ``pfet_01v8``.
     - Blocks binding rows
     - ``pfet_01v8_lvt`` input pair and followers, hvt shunts.
     - ``ota_dc``: vdd less the FVF node 0.40 V at ss_cold, NMOS FVF node 0.35 V. The crossing runs (khucap corner crossings) include ss at -20 C with low RC.
   * - DR-3
     - Set-reset latches idle at mid-rail outside self-test.
     - Blocks supply_current
     - Latches held reset and StrongARMs in precharge while ``st_en`` is low.
     - ``power``: ``cmp_hi`` and ``cmp_lo`` at most 12 uV at every corner, supply 16.96 uA at tt.
   * - DR-4
     - Reset runs the OTA open loop into the vrst path, Gm R near 1.5 at ss_cold.
     - Costs margin
     - Wide ``nfet_01v8_lvt`` beside the reset gate, 313 ohm at ss_cold in a DC block run of the switch network.
     - ``offset``: -0.35 mV at tt, 17.2 mV at 3 sigma over 20 samples. ``selftest``: 10 of 10 mismatch samples pass. ``make mismatch`` on commit 90b38b1, with the held input well and the currents cut: the zero step keeps 25.7 mV or more to each window edge at 3 sigma at every corner (26.7 mV on commit 741532e, 30.8 mV on commit 67395fd), and every sample passes. ``noise``: reset term 0.13 to 0.16 fF.
   * - DR-5
     - Noise budget without the topology's excess noise, the reset-phase term and the corner's gain.
     - Can block noise
     - ``noise`` bench adds transfer .noise, reset .noise of v(vout, sns) and plate kT/C and divides by the gain of two conversions.
     - ``noise``: 0.69 to 0.78 fF against 1.0 at 85 C (design failures, note 12).
   * - DR-6
     - Default reltol allows 1.3 mV of solver error against a 0.2 mV band.
     - False pass or fail
     - reltol 1e-5, vntol 1e-7, chgtol 1e-16, 5 ns maximum step.
     - ``make convergence`` at reltol 1e-6 on commit 36e15f7, with the input well held and the currents cut: settling moved at most 1.62% (tt, Cs = 1 pF), nonlinearity at most 3.1e-5 points. On commit 4a74693, with the lengthened output mirrors, the moves were 0.65% and 7.9e-5 points. On commit 7bdce0b, before the mirrors were lengthened, the moves were 1.18% and 2.2e-6 points, and on the first build (commit 64fe1f7) 1.5% and 2.2e-6 points.
   * - DR-7
     - Sense-node channel of the test mux leaks into ``sns`` at ff_hot.
     - Costs margin
     - T-switch with its middle node at ``vcm`` when off.
     - ``settling`` at ff_hot, cs = 5p, mux present and off: 1.06 us.
   * - DR-8
     - Phase margin at the raised Gm with slow internal poles.
     - Costs margin
     - L of 0.5 um in the NMOS followers. The output mirrors were later lengthened to L = 3 and 4 um for gain at a corner crossing (design failures, note 17), which cost about 9 deg.
     - ``loop`` in the CI run of commit 741532e: 68.2 to 77.6 deg, least at ss_cold with cs = 1p (crossover 1.25 MHz). ``core_loop``: 67.6 deg or more.
   * - DR-9
     - Reset inside a transfer spoils a conversion, and an open sensor passes self-test.
     - Cosmetic
     - Documented in the datasheet, and the tester also reads one conversion on ``atest``.
     - The logic bench (``signoff sim`` of ``logic`` on commit d6a6a7e): with ``rst_n`` asserted at 0.7 of the transfer period of each step, every output and both comparator decisions are 0 within 1 ns, the model counts one spoiled conversion, the outputs stay at their reset values until the synchroniser releases the sequencer, and a fresh sequence passes. The datasheet (khucap capacitive-sensor front end, section 6) states the spoiled conversion, and its section 7 gives the tester's procedure with the normal conversion read on ``atest``. The ``atest`` reading is covered by R2-1, the open sensor's output by ``recovery`` (0.301 V at every corner).
   * - R2-1
     - No bench enables the test mux, and a plain NMOS in its ``vout`` channel is nearly off at 0.9 V and ss_cold.
     - Costs a test escape
     - ``nfet_01v8_lvt`` in the ``vout`` channel. The ``testmux`` bench reads every code into 20 pF with 100 Mohm at every corner.
     - ``testmux``: ``atest`` within 0.166 mV of its node (ss_cold), 0.4 uV when disabled.
   * - R2-2
     - The bias layout has no DRC or LVS check of its own.
     - Costs a test escape
     - ``signoff/core.toml`` of kind analog lists both ``ota`` and ``bias``.
     - ``signoff run signoff/core.toml``: DRC clean and LVS matched for both cells.
   * - DR-10
     - A test plate that is reset and then opened samples two kT/C charges, and its open switches leak.
     - Costs noise margin
     - The plan floated both test plates outside self-test. The built plates drifted with that leakage at ff_hot (design failures, note 18), so they are now held at vss through both phases and never opened (R4-1 to R4-3).
     - ``modechange``: 0.0004 mV at ff_hot against 0.2. ``settling`` at ff_hot, cs = 5p: 1.06 us. ``noise``: the plate term counts Cs, Cb and both test capacitors (0.27 to 0.29 fF).
   * - DR-11
     - The density target left nothing for the loads.
     - Blocks noise
     - Itp 1.5 uA, K = 1, bias trimmed.
     - ``noise``: input-referred density 29.6 to 30.1 nV/rtHz at 1 MHz. ``power``: 16.96 uA at tt.
   * - DR-12
     - The short end of the time-constant window broke the crossover ceiling.
     - Costs phase and noise margin
     - Window moved up, then set by the slew sweep.
     - ``loop`` with cs = 1p: crossover 1.05 to 1.27 MHz. ``noise``: tau 183 to 190 ns at Cs = 5 pF and 85 C.
   * - DR-13
     - The slew at a longer time constant cannot be predicted by hand.
     - Blocks slew
     - Load chosen from a settling and slew sweep at ss_cold.
     - The load sweep record (``make load_sweep``). ``settling``: 3.15 V/us at ss_cold (cs = 5p) and 4.01 V/us (cs = 1p).
   * - DR-14
     - Degenerating M3 and M4 lowers the g3 pole and M1's headroom.
     - Blocks phase margin and headroom
     - 153 kohm under 2/1 um diodes, sized with the loop and M1's Vsd.
     - ``ota_dc``: M1's Vsd 0.20 V at ff_hot, 0.38 V at ss_cold. The crossing runs record it at ss, 85 C, 1.71 V. ``loop``: 77.6 deg or more.
   * - DR-15
     - The slew figure at ss_cold was the plate-drive glitch.
     - False figure
     - t20 is the last 20% crossing before t80, and the sensor plate's pull-down is widened so both plates step together (design failures, note 13).
     - ``settling`` prints t20 and t80 (45 to 59 ns and 92 to 123 ns after the edge) and the wrong-way excursion of ``sns``: 0.7 mV at cs = 5p, 5.7 to 11.9 mV at cs = 1p.
   * - DR-16
     - The falling edge with added load needs an undegenerated pull-down.
     - Blocks slew
     - Output pull-down 6/3 um with no resistor.
     - ``settling`` with cs = 1p: 4.01 V/us at ss_cold, 5.18 and 5.41 V/us at tt and ff_hot.
   * - DR-17
     - Part of the transfer noise does not fall with tau.
     - Takes noise margin
     - Degenerated NMOS diodes and sinks, ``noise`` prints the part below 100 kHz.
     - ``noise``: 0.29 to 0.32 fF below 100 kHz, over the 0.30 fF line at ss_cold since the held test plates raised the noise gain. The total is met.
   * - DR-18
     - The crossover at Cs = 1 pF was understated.
     - Costs phase margin
     - Crossover ceiling 2.5 MHz, non-dominant poles at 20 MHz or more.
     - ``loop`` and ``core_loop`` with cs = 1p: 77.6 and 77.1 deg at ss_cold, crossover 1.27 MHz. The g3 and g4 poles sit at 14 to 18 MHz, under the 20 MHz target, which the low crossover absorbs (design failures, note 12).
   * - DR-19
     - The load table was taken with the test plates driven.
     - Costs margin and area
     - Sweep repeated on the revised loop, load area reported.
     - The load sweep record, repeated with the plates held on commit dbd8ab3: 3 V/us on the rising edge up to about 13 pF of bench load. The load is ten 1 pF MIM units, about 4900 um2, against 10899 um2 of drawn OTA and 2385 um2 of bias.
   * - DR-20
     - The stretch claim at 140 ns did not hold.
     - Cosmetic
     - No stretch claim.
     - ``noise``: stretch row printed, 0.69 to 0.78 fF against 0.7, met at ff_hot only.
   * - R4-1
     - With the plates held, the 5 pF rising edge is slowest at ss, 85 C, 1.71 V with high RC: 2.73 V/us, under the 3 V/us target and over the 2 V/us row.
     - Costs margin
     - None. Nine load units would give 2.96 V/us there and 0.798 fF of noise, so the ten units are kept and the figure is recorded.
     - The crossing runs (khucap corner crossings), ``settling`` at ss_hot.
   * - R4-2
     - Holding the plates raises the noise gain, so the plate term (0.287 fF) and the part below 100 kHz (0.323 fF) exceed their budget lines of 0.25 and 0.30 fF.
     - Costs margin
     - None. The plate term now counts kT (Cs + Cb + 2 Ct), and a reset-phase .noise of the charge through the sense switch (0.318 fF held, 0.296 fF floating) showed that it covers the charge frozen when ``ph1e`` opens.
     - ``noise``: 0.78 fF at ss_cold against 1.0.
   * - R4-3
     - The plan and DR-10 still describe floating plates.
     - Cosmetic
     - This table and the design failures, note 18, record the change.
     - None needed.
   * - DR-21
     - Power-down with the clocks running. A running ``ph1`` would close the ``vrst`` path against the ``vout`` pull-down, and the reset comparators, read as decisions, would walk the baseline code of the tracking loop away.
     - Blocks the sleep current and the code-keeping goal
     - ``pd`` gates ``ph1``, ``ph1e`` and ``ph2`` inside the switch network and ``strobe`` in the window comparator, and the reset switches close only after ``pd`` and its delayed copy are both low, so only after the pull-downs are off. ``pd`` enters ``khucap_ctrl`` through a synchroniser that it sets asynchronously, which abandons a self-test without raising ``st_done``. The baseline code, its count, ``cmp_en`` and the skipped first conversion belong to the tracking loop, which is not built yet, so that part of the fix stays open with it.
     - ``sleep_current_clocked`` (``pd`` high, clocks, ``iref`` and levels running, less ``iref``): 14.1 nA at tt against 1 uA, 57.6 nA at ff_hot (reported). ``sleep_current``: 3.9 nA at tt against 50 nA, 12.6 nA at ff_hot (reported). ``logic_bench``: 0, with ``pd`` raised in idle and inside each self-test step, clock running and stopped. ``wake_up``: 0.0001 mV at worst against 0.4 mV. ``plate_overlap_pd``: 0. Planted fault ``shunt_awake`` (one OTA shunt header left on) fails ``sleep_current``.
   * - DR-26
     - Supply ripple reaches the sense node. With the wells of Mb and M2 (gates on ``sns``) on ``vdd``, ``vdd`` reached ``vout`` at -36 dB in the transfer, and 20 mV at 50 kHz moved the 3 pF sample by 0.63, 0.60 and 0.69 mV at tt, ss_cold and ff_hot.
     - Blocks the noise budget in an SoC
     - The input row sits on one n-well, ``vw``, refilled to ``vdd`` by a switch in every reset and held through the transfer by a 5.6 Mohm PMOS chain and 6.8 pF (design failures, notes 23 and 24). Wells on their sources were tried and refused, because Gm fell to 54 uS at ff_hot. The ripple bench takes its levels, reference and clocks from a clean supply.
     - ``psr_ripple``: 0.113, 0.099 and 0.148 mV at tt, ss_cold and ff_hot against 0.2 mV, worst at 50 kHz. ``psr_gain``: -55.7, -57.3 and -53.4 dB at 50 kHz. Planted fault ``input_wells`` (wells back on ``vdd``) fails ``psr_ripple``. ``startup``: 0 mV at every corner.
   * - DR-27
     - The supply row held only at the exact reference. Every branch mirrors ``iref`` (17.6 x ``iref``), so the supply was 16.94 uA at 1.0 uA and 20.18 uA at 1.2 uA at tt.
     - Blocks a binding row in an SoC
     - Itp cut from 1.5 to 1.2 ``iref`` (four resistor units under each sink), and the pb branch carries Itn (0.6 ``iref``) through one diode unit instead of twice Itn through two. Most of the OTA's Gm comes from the NMOS FVF stage through the degenerated diodes, and its current Itn is kept, so Gm at ff_hot fell only from 240 to 232 uS. The OTA takes 12.7 uA and the front end 14.3 uA at tt, against 14.7 and 16.9 uA. Noise rose from 0.79 to 0.82 fF at ss_cold.
     - ``supply_current_iref``: 16.93 uA at 1.2 uA and tt. ``slew_iref``, ``settling_iref`` and ``phase_margin_iref`` at 0.8 and 1.2 uA, every corner: 3.23 V/us, 1.09 us and 65.8 deg at worst. ``ota_gm``: 231.6 uS at ff_hot.

   * - DR-28
     - The plates floated while the loop was closed. In the 400 ns between the end of reset and the transfer edge, and after ``ph2`` fell, every drive plate floated, because each side turned on with its own clock. The loop then saw Cs and Cb in series with their plates' parasitics, and with ``ph2`` held low and Cs near zero it kept 51.4 deg at ss_cold with ``iref`` at 1.2 uA (``signoff sim`` outside CI on commit 0a21490). The floating plates also took kicks of about -2.7 mV as the reset switches opened.
     - Misses the phase-margin row in one state
     - A plate's level follows ``ph2`` and the self-test controls alone: its reset level while ``ph2`` is low and its transfer level while it is high, so no plate floats while the loop is closed.
     - ``phase_margin_gap`` (``loop`` with every clock low, Cs = 1 and 5 pF, ``iref`` 0.8, 1 and 1.2 uA): 65.4 deg at worst (ss_cold, 1 pF, 1.2 uA) against 55.
   * - DR-29
     - With ``clk`` rising at 0, 50 ns before ``ph1``, a mode change would reach driven plates while ``sns`` is free, and ``st_en`` reached Cb's low side one gate ahead of its high side turning off.
     - Blocks the both-on count
     - ``clk`` rises at 0.05 T, inside reset, in the fixture, the logic bench, the reset test and the flow's constraints. Each plate input has a delayed copy, and a side turns on only when an input and its copy agree, so a mode change turns the old side off first.
     - ``plate_overlap_modes`` (``modechange``, through self-test entry and exit): 0 at every corner. ``mode_change``: 0.0005 mV at worst. ``logic_bench`` and ``logic_reset``: 0.
   * - DR-30
     - A latch holding each plate through the gaps has a mid-rail operating point with every clock low, which ngspice keeps, so both switches of a plate conduct and the gap's .ac sees a circuit that does not exist.
     - Blocks ``phase_margin_gap``
     - No latch. The plate decode is static logic of ``ph2``, the controls and their delayed copies.
     - ``phase_margin_gap`` runs from an operating point with every clock low; ``plate_overlap``: 0 at every corner.
   * - DR-31
     - Separate break-before-make delays on each plate would reopen DR-15: a 1 ns skew between the drive plate and Cb moved ``sns`` by hundreds of millivolts (design failures, note 13).
     - Costs slew and settling margin
     - Every turn-off takes the plain edge and every turn-on the settled level behind one delayed copy of each input, shared by the array. The plates are open 2.3 to 3.8 ns, and the drive plate's low side and Cb's high side turn on within 0.2 ns of each other (``settling`` with gate probes, outside CI on the switch network of commit f215e67). The drive plate's pull-down was cut from 12 to 7 um, so it falls no faster than Cb rises through the ``vexc`` source, which keeps the dip within its old figure at the corners and the crossings (design failures, note 25).
     - ``sns_excursion_up``: 179.1 mV at ss_cold, 1 pF, against 180. ``sns_excursion_down``: -165.2 mV at ff_hot, 5 pF, and ``sns_excursion_down_cold``: -174.6 mV at the ff_cold crossing, against -178. ``slew``: 3.31 V/us; ``settling``: 0.82 us. Planted fault ``plate_plain_edge`` (the drive plate's low side on the plain ``ph2`` edge) fails ``plate_overlap`` with 74 to 82 instants.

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

The review of the held test plates also ran these cases and found them sound: the
self-test steps at 0.700, 0.900 and 1.099 V with the new decode, the first normal
conversion after the sequence (0.0004 mV at ff_hot) and after a sequence broken by
``rst_n`` inside the -1 pF transfer (within 0.1 uV over the next three conversions
at ff_hot), no instant at which a test plate's high and low switches are both on,
the extra ``vexc`` leakage at ff_hot (about 0.9 nA a plate, 0.36 uV across the
200 ohm source), the switch's own noise during the transfer (at most 0.010 fF for
both plates), and the loop at ss, 85 C and at ff, -20 C with Cs = 1 pF (79.5 and
77.1 deg).

The review of the SoC budgets (DR-26, DR-27) also tried these cases on commit
be5fed2, before the changes above, and found no fault: ``iref`` at 0.7 uA at
ss_cold (settling 0.87 and 1.03 us, slew 3.84 and 3.14 V/us at Cs = 1 and 5 pF),
``iref`` at 1.3 uA at ff_hot (phase margin 72.4 and 77.7 deg), an open sensor
(66.8 deg at tt), and the loop held with ``ph2`` low and Cs = 0, the 400 ns gap
between reset and transfer with the highest feedback factor (57.5, 54.9 and
60.9 deg at tt, ss_cold and ff_hot). Levels off by tens of millivolts, late
levels at power-up, slow clock edges and mismatch with any of these were not
tried. The gap case was run again on commit 0a21490 (``loop`` with ``ph2`` held
low and Cs = 1 aF, ``signoff sim`` outside CI) and gave 56.9, 56.8 and 59.5 deg
at 1 uA, and 52.2, 51.4 and 56.4 deg with ``iref`` at 1.2 uA. That state, with
the plates still, is gone since DR-28: the plates are driven in the gap, and the
row ``phase_margin_gap`` covers it.
