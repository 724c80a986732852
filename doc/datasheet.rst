.. ------------------------------------------------------------------------------
.. datasheet.rst              khucap capacitive-sensor front end
.. ------------------------------------------------------------------------------

khucap capacitive-sensor front end
==================================

1 Description
-------------

khucap is a switched-capacitor charge amplifier on SKY130 that converts a 1 to
5 pF capacitive sensor into 0.5 to 1.3 V for the ADC of a sensor-node SoC, at
50 to 400 kS/s from less than 20 uA. In the reset phase the sense node ``sns`` is held at
``vcm`` and the output at ``vrst``. At the transfer edge the sensor's drive plate
falls by ``vexc`` while the 3 pF baseline capacitor Cb rises by ``vexc``, and the
net charge lands on the 4 pF feedback capacitor Cf::

    vout = vrst + vexc (Cs - Cb) / Cf = 0.9 V + 0.2 V/pF (Cs - 3 pF)

The amplifier is a super class-AB OTA. A PMOS input pair, adaptively biased by
two cross-coupled PMOS flipped voltage followers (FVF), drives an NMOS stage
biased by two cross-coupled NMOS FVFs, and mirrors sum both paths into a push-pull
output, so the output current rises far above the 12.7 uA quiescent current while
the full-scale step slews. The input devices sit in an n-well of their own, which
is refilled to ``vdd`` in every reset and held through the transfer, so supply
ripple does not reach the sense node through their gate-to-well capacitance. Cb, Cf and the two 1 pF test capacitors are built from
one 1 pF MIM unit, and ten more units load ``vout`` to set the closed-loop time
constant for noise.

A self-test steps the two test capacitors through -1, 0 and +1 pF and checks the
three levels against the tester's window with two StrongARM latches. The
sequencer ``khucap_ctrl`` drives the pass flag and result bits, and an analog test
mux brings ``vout``, ``sns`` and the bias lines to the ``atest`` pin.

::

     sensor Cs                    +-------------- Cf 4 pF ---------------+
   exc o---||---+ sns             |                                      |
                +-----------------+---|-\                                |
    Cb 3 pF  ---+  (switches)         |  OTA >----------+------ vout ----+--> ADC (2 pF), load 10 pF
    Ct_p, Ct_n -+                 +---|+/    ^ nb, pb  |
                            vcm --+          |         +--> window: 2 x StrongARM --> cmp_hi, cmp_lo
                                           bias <-- iref 1 uA        ^ strobe & st_en       |
                                                                     |                      v
                                    test mux: vout, sns, nb, pb --> atest         khucap_ctrl (logic)
                                                                                   st_en, st_up, st_dn

The blocks are listed in the following table.

================  =====================  ================================================
Block             View                   Contents
================  =====================  ================================================
``ota``           schematic, drawn       complementary FVF OTA, push-pull output with K = 1, input well ``vw``
``bias``          schematic, drawn       gate lines ``nb`` and ``pb`` from the 1 uA reference, their power-down
``switches``      schematic              transmission gates, drivers, plate decode, Cf, Cb, Ct_p, Ct_n, output load, ``vw`` refill
``strongarm``     schematic              StrongARM latch with a NAND set-reset latch
``testmux``       schematic              4:1 mux to ``atest``, T-switch on ``sns``, pull-down when off
``window``        SPICE                  two ``strongarm``, strobe gated by ``st_en`` and ``pd``
``khucap``        SPICE                  top level
``khucap_ctrl``   SystemVerilog          self-test sequencer, placed and routed on sky130hd
================  =====================  ================================================

2 Pins
------

The pins of the ``khucap`` macro are listed in the following table.

================================  =========  ==============================================
Pin                               Direction  Function
================================  =========  ==============================================
``vdd``, ``vss``                  supply     one domain, 1.71 to 1.89 V
``iref``                          in         1 uA reference current into the macro
``vcm``, ``vrst``, ``vexc``       in         virtual-ground, output-reset and excitation levels
``exc``                           out        sensor drive plate
``sns``                           inout      sensor sense plate, OTA inverting input
``vout``                          out        output to the ADC
``ph1``, ``ph1e``, ``ph2``        in         reset, early reset and transfer clocks
``strobe``                        in         comparator clock
``vthl``, ``vthh``                in         tester window, low and high threshold
``st_en``, ``st_up``, ``st_dn``   in         self-test controls from ``khucap_ctrl``
``cmp_hi``, ``cmp_lo``            out        latched decisions ``vout > vthh`` and ``vout > vthl``
``tsel0``, ``tsel1``, ``ten``     in         test mux select and enable
``atest``                         out        test pin: code 0 ``vout``, 1 ``sns``, 2 ``nb``, 3 ``pb``
``pd``                            in         power-down, active high, asynchronous (section 6.5)
================================  =========  ==============================================

The ports of ``khucap_ctrl`` are listed in the following table.

===============  =========  =======================================================
Port             Direction  Function
===============  =========  =======================================================
``clk``          in         logic clock, one period a conversion, rises 0.05 T into ``ph1``
``rst_n``        in         reset, asserted asynchronously, released through two flip-flops
``st_start``     in         self-test request, taken on its rising edge
``cmp_hi``       in         from the window comparator
``cmp_lo``       in         from the window comparator
``pd``           in         power-down, asserted asynchronously, released through two flip-flops
``st_en``        out        self-test mode
``st_up``        out        drive Ct_p in the next reset
``st_dn``        out        drive Ct_n in the next transfer
``st_done``      out        sequence finished, result valid
``st_pass``      out        all three codes as expected
``st_result``    out        6 bits, {``cmp_hi``, ``cmp_lo``} of the -1, 0 and +1 pF steps
===============  =========  =======================================================

3 Operating conditions
----------------------

The front end is specified under the conditions in the following table. The
process corners of every row are tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C, high
resistor and MIM values) and ff_hot (1.89 V, 85 C, low values).

===========================  ==========================  ==========================================
Parameter                    Value                       Note
===========================  ==========================  ==========================================
Supply                       1.71 to 1.89 V
Temperature                  -20 to 85 C
Sensor                       1 to 5 pF                   0.5 pF from each plate to ground
Sample rate                  50 to 400 kS/s              ``clk`` period 20 to 2.5 us
``iref``                     0.8 to 1.2 uA               sourced from ``vdd``, 1 uA nominal
``vcm``, ``vrst``, ``vexc``  0.6, 0.9, 0.8 V             source of 200 ohm with 10 pF at the pin
``vthl``, ``vthh``           0.85, 0.95 V                tester window
Clocks                       1.8 V CMOS                  100 ohm source, 2 ns edges
ADC load on ``vout``         2 pF
``atest`` load               20 pF with 100 Mohm         tester pin
===========================  ==========================  ==========================================

The phases of one conversion at 50 kS/s are given in the following table, with
times from the start of the period. Every edge is a fixed fraction of the period
T, so at a higher rate every time scales with it (section 6.4). The ADC samples
``vout`` at 19.5 us (0.975 T). ``clk`` rises at 1 us (0.05 T), inside the reset
phase, and ``khucap_ctrl`` changes its outputs on that edge only, so every mode
change reaches the plates while the reset switches hold ``sns`` and ``vout``.

==========  =========  ==========  =====================================================
Signal      High from  High until  Function
==========  =========  ==========  =====================================================
``clk``     1.0 us     11.0 us     logic clock
``ph1``     0.05 us    9.6 us      reset: ``vout`` to ``vrst``
``ph1e``    0.05 us    9.5 us      early reset: ``sns`` to ``vcm``, opens before ``ph1``
``ph2``     10.0 us    19.8 us     transfer, the drive plates step on its rise
``strobe``  18.0 us    19.0 us     comparator clock, gated by ``st_en``
==========  =========  ==========  =====================================================

Every drive plate is driven at all times, also in the 400 ns between the end of
reset and the transfer edge and after ``ph2`` falls. A plate's level depends on
``ph2`` and the self-test controls alone, with no latch, as given in the following
table (H is ``vexc``, L is ``vss``). The plates hold their reset levels while
``ph2`` is low and their transfer levels while it is high.

==========  ============  ===============  ==========================  ==========================
Plate       Normal reset  Normal transfer  Self-test reset             Self-test transfer
==========  ============  ===============  ==========================  ==========================
Cs (exc)    H             L                L                           L
Cb          L             H                L                           L
Ct_p        L             L                H if ``st_up``, else L      L
Ct_n        L             L                L                           H if ``st_dn``, else L
==========  ============  ===============  ==========================  ==========================

Each of ``ph2``, ``st_en``, ``st_up`` and ``st_dn`` has one delayed copy inside the
switch network, shared by every plate. ``pd`` enters ahead of the copies, so in
power-down ``ph2``, ``st_up`` and ``st_dn`` read low and ``st_en`` reads high, which
takes every plate to L through the same decode (section 6.5). A switch turns off as soon as an input
moves and turns on only once the input and its copy agree, so no plate ever has
both its switches on, and a mode change inside reset turns the old side off
before the new side on. Every plate that turns on at a ``ph2`` edge takes the
same delayed edge, so the drive plate and Cb still step together. At the
``ph2`` rise the drive plate is open for 2.7 ns at tt (2.2 ns at ff_hot, 3.5 ns at
ss_cold) and Cb for 0.1 ns longer. Both step 3.8 ns after the ``ph2`` rise
(3.0 ns at ff_hot, 4.9 ns at ss_cold), with the drive plate's low side and Cb's high side within
0.2 ns of each other (``settling`` with gate probes added at the half-supply
crossings, ``signoff sim`` outside CI on the switch network of commit 81beba5).

4 Electrical characteristics
----------------------------

The electrical characteristics are given in the following table. Every figure
comes from the CI run on a clean clone of commit 362fa67, in which ``signoff run``
ended SIGNOFF PASS on both configurations. Each corner column holds the worst
figure at that corner over the row's sensor values. The source column says whether
a figure comes from the extracted OTA and bias alone, from the extracted core
within the schematic front end (switch network, comparator and test mux with
estimated wire loads), from the model, or from the logic. A stretch row gates
nothing, and the logic and flow rows have no process corner. Mismatch rows use
fixed-seed samples at tt.

.. include:: table_khucap.rst

The drawn OTA and bias are judged on their own in a second configuration, with
DRC and LVS of both cells and the loop of the extracted pair with the transfer
capacitors as bench elements, as given in the following table.

.. include:: table_core.rst

The output offset at ss_cold and ff_hot is the MIM spread against a fixed sensor
(gain error of -11% and +13%), not an amplifier error. The noise rows are an
estimate from .noise of the transfer and reset phases and kT/C of the drive
plates, because ngspice has no periodic noise analysis. Mismatch at the extreme
corners and the corner crossings are recorded outside CI (section 12).

5 Typical characteristics
-------------------------

The transfer and its deviation from the best-fit line are plotted below for the
41-point sweep of the model at each corner, with the five conversions on
transistors that the same run made (``make linearity_sweep`` on commit f215e67,
recorded in the linearity-sweep record). The model's INL is 0.008%, 0.006% and
0.012% of vexc at tt, ss_cold and ff_hot.

.. image:: linearity_sweep.png

The output and sense-node steps of the settling bench are plotted below, at each
corner with Cs = 1 and 5 pF, and at the ff_cold crossing with 5 pF, where the
sense node dips furthest (CI run of commit 362fa67).

.. image:: settling.png

The loop gain and phase of the ``loop`` bench are plotted below, at each corner
with Cs = 1 and 5 pF in the transfer (CI run of commit 362fa67).

.. image:: loop.png

The noise histogram below holds 4096 conversions a corner at Cs = 5 pF and 85 C,
drawn with a fixed seed from the model's three noise terms (``make
noise_histogram`` on commit f215e67, recorded in the noise-histogram record).
Its rms is 0.85, 0.90 and 0.80 fF
at tt, ss_cold and ff_hot, against the 1 fF noise row. The model's terms run
about 8% above the ``noise`` bench's estimate.

.. image:: noise_histogram.png

The drawn OTA (left) and bias are shown below (``make layout-png`` on commit
47c639c). The rows at the top of the OTA hold the input well's filter and hold
capacitors. The power-down headers flank the shunt devices, with the pull-ups
of ``s1`` and ``s2`` in the row below them, and the bias's power-down devices
sit beside its mirror and its ``pb`` diode.

.. image:: core_layout.png

6 Operation in an SoC
---------------------

6.1 Supply ripple
~~~~~~~~~~~~~~~~~

In the transfer the sense node is a virtual ground that only Cf restores, so any
capacitance from ``vdd`` to ``sns`` turns supply ripple into charge. The input
PMOS on ``sns`` (Mb, M2) therefore sit with their partners in an n-well of their
own, ``vw``. A PMOS switch in the switch network connects ``vw`` to ``vdd`` in
every reset and opens one inverter ahead of the sense switch, and through the
transfer the well is held by 6.8 pF of NMOS gate capacitance behind a 5.6 Mohm
PMOS chain from ``vdd``. At DC the well is at ``vdd``, so the input devices keep
the threshold and headroom of a well on ``vdd``.

The ``psr`` bench converts a 3 pF sensor with a 20 mV sine on ``vdd`` and compares
the sample with the same conversion without ripple. At 50 kHz the ripple meets
every sample at one phase, and at 1 MHz (20 times the conversion rate) it does so
too, which bounds an unlocked DC-DC converter whose ripple drifts through every
phase. Three phases of each give the worst phase, because the error is linear in
the ripple. The levels, ``iref`` and the clocks stay on a clean supply. The
small-signal gain is taken from ``vdd`` to ``vout`` with the transfer held. The
figures of the CI run of commit 362fa67 are given in the following table.

==========  ======================  =====================  ======================
Corner      Error at 50 kHz (mV)    Error at 1 MHz (mV)    Gain at 50 kHz (dB)
==========  ======================  =====================  ======================
tt          0.113                   0.035                  -55.7
ss_cold     0.099                   0.028                  -57.3
ff_hot      0.147                   0.066                  -53.5
==========  ======================  =====================  ======================

The row ``psr_ripple`` holds the worst error at 0.2 mV, the rms noise of 1 fF.
Ripple on the levels is not rejected. It reaches ``vout`` one to one from
``vrst``, through the loop's noise gain from ``vcm``, and through Cs and Cb from
``vexc``, which both drive plates sample, so the levels must come from a clean
reference.

6.2 Reference current
~~~~~~~~~~~~~~~~~~~~~

Every bias current mirrors ``iref``, and the front end takes about 14.3 times
``iref`` at tt. Every row holds with ``iref`` from 0.8 to 1.2 uA, which covers an
untrimmed on-chip reference. The rows at the ends of that range are given in the
following table (CI run of commit 362fa67). The noise, Gm and gain rows are held
at 1 uA only.

==================  ==============  ===============  =============  ===========
Row                 Limit           At 0.8 uA        At 1.2 uA      Corners
==================  ==============  ===============  =============  ===========
Supply current      at most 20 uA   not run          16.92 uA       tt
Slew                at least 2      3.25 V/us        3.25 V/us      worst of 3
Settling            at most 2 us    1.10 us          0.62 us        worst of 3
Phase margin        at least 55     72.7 deg         65.6 deg       worst of 3
Phase margin, gap   at least 55     72.5 deg         65.2 deg       worst of 3
==================  ==============  ===============  =============  ===========

The gap row holds every clock low, as in the 400 ns between the end of reset and
the transfer edge, with the plates at their reset levels (section 3). At 1 uA it
gives 68.9 deg at worst.

6.3 Sensor connection
~~~~~~~~~~~~~~~~~~~~~

The sense plate's capacitance to ground adds to the noise gain and slows the
transfer. The benches give it 0.5 pF. ``make parasitic_sweep`` repeats the
settling and noise rows at ss_cold with 0.5 to 5 pF on ``sns``, and every row
holds up to 5 pF, the largest value swept. At 5 pF the slew of the 5 pF rising
step is 2.75 V/us, settling 0.99 us and noise 0.92 fF, the figure nearest its
limit (``make parasitic_sweep`` on commit 2ed6f11, recorded in the
sense-plate parasitic record). A sensor wired through a pad, about 3 pF, leaves
3.00 V/us, 0.74 us and 0.88 fF.

A resistance R across the sensor (a humidity film or a wet electrode that leaks)
carries a current into the virtual ground from the opening of ``ph1e`` to the
ADC sample, which Cf integrates::

    dV = [vcm (t_adc - t_ph2) - (vexc - vcm) (t_ph2 - t_ph1e)] / (R Cf)

with t_adc - t_ph2 = 9.5 us and t_ph2 - t_ph1e = 0.5 us. The output rises by
13.7 mV at 100 Mohm and 1.37 mV at 1 Gohm at tt, equal to a sensor larger by
68 fF and 7 fF, 2.4% under the formula because the output trails the ramp by
about 0.2 us (``make leakage`` on commit 352ead2, recorded in the
leaking-sensor record). A leak below about 7 Gohm therefore moves the reading
by more than the 1 fF noise row.

6.4 Conversion rate
~~~~~~~~~~~~~~~~~~~

The front end converts at any rate from 50 to 400 kS/s with the same bias. Every
clock edge is a fixed fraction of the period T, and the ADC samples ``vout``
0.475 T after the transfer edge (1.19 us at 400 kS/s), while the 5 pF step
settles within 1.10 us at every corner with ``iref`` at 0.8 uA (section 6.2).
Rates between the two ends are not simulated.

The row ``rate_error`` compares the second conversion at 400 kS/s with the same
conversion at 50 kS/s, so the reset before the sample starts from a full
transfer, and holds the difference at 0.4 mV (0.05% of ``vexc``). The bench
measures the period on ``ph2`` in both runs. The rows at 400 kS/s are given in
the following table, each the worst over Cs = 1 and 5 pF (CI run of commit
362fa67).

=============================  ============  =========  =========  =========
Row                            Limit         tt         ss_cold    ff_hot
=============================  ============  =========  =========  =========
Rate error, ``iref`` 1 uA      0.4 mV        0.008      0.004      0.011
Rate error, ``iref`` 0.8 uA    0.4 mV        0.131      0.070      0.159
Rate error, ``iref`` 1.2 uA    0.4 mV        0.005      0.004      0.011
Nonlinearity at 400 kS/s       0.1 %         0.0062     0.0044     0.0108
Nonlinearity at 50 kS/s        0.1 %         0.0068     0.0050     0.0108
=============================  ============  =========  =========  =========

The error is largest with ``iref`` at 0.8 uA and Cs = 5 pF, the case whose step
settles slowest (section 6.2). The supply current hardly depends on the rate, so
the energy of a conversion (supply current x ``vdd`` x T) falls with the period.
The figures at tt are given in the following table (rows ``supply_current``,
``supply_current_fast``, ``energy`` and ``energy_fast``, CI run of commit
362fa67).

===========  ==============  ======================
Rate         Supply current  Energy per conversion
===========  ==============  ======================
50 kS/s      14.29 uA        514 pJ
400 kS/s     14.44 uA        65.0 pJ
===========  ==============  ======================

6.5 Power-down
~~~~~~~~~~~~~~

A sensor node converts a few times a second and sleeps in between, so ``pd``
takes the front end from 14.3 uA to a few nanoamperes and back to a valid
conversion in one period. While ``pd`` is high every bias current is off:
the gate of the ``iref`` diode and ``nb`` are held at ``vss``, so the ``pb``
branch carries no current and ``pb`` rests on its diode near ``vdd`` (design
failures, note 27). A header between ``vdd`` and the shunt of each PMOS FVF opens too,
because with its sink off a follower and its shunt form a diode that would keep
the input stage running (design failures, note 26). Every plate and ``vout`` are
pulled to ``vss``, so the ADC never sees a floating input, and a small switch
holds ``sns`` at ``vss``. The comparators are held in reset and the test mux is
off.

Inside the switch network ``pd`` gates ``ph1``, ``ph1e`` and ``ph2``, and in the
window comparator it gates ``strobe``, so a running clock closes no switch.
``pd`` enters the plate decode ahead of the delayed copies (section 3), the
pull-downs turn on only once ``pd`` and its copy are both high, and the reset
switches close only once both are low again. No reset switch therefore closes
against a pull-down, and no plate has both its switches on as ``pd`` rises or
falls.

``pd`` may rise at any time, and a conversion in progress is then lost. While
``pd`` is high the SoC may hold the clocks low and turn off ``iref`` and the five
levels (``vcm``, ``vrst``, ``vexc``, ``vthl`` and ``vthh``). It must turn them on
again no later than the falling edge of ``pd``, which should coincide with the
rising edge of ``ph1`` at the start of a period, and the conversion of that
period is valid. ``khucap_ctrl`` takes ``pd`` as well (section 10).

The power-down figures are given in the following table (CI run of commit
362fa67). With the levels off, the clocks are held low and ``iref`` and the
levels are off. With the levels on, the clocks, ``iref`` and the levels keep
running, and the figure is the current from ``vdd`` and every level source
together, less ``iref`` itself. The sleep currents are transient averages over
one period, starting one period after ``pd`` rose inside a transfer, and
include ``khucap_ctrl`` as the transistors of its synthesised netlist. The
kit's cell netlists give no junction areas, so the logic's junction leakage is
left out. Only the tt column is held to a limit. The wake-up error is the worst
over Cs = 1 and 5 pF, in mV as printed to 0.1 uV, with the levels and ``iref``
turned on at the edge at which ``pd`` falls, and the both-on count covers ``pd``
rising and falling.

============================================  ========  =======  =======  =======
Figure (row)                                  Limit     tt       ss_cold  ff_hot
============================================  ========  =======  =======  =======
Sleep, levels off (``sleep_current``)         50 nA     3.9 nA   3.6 nA   12.6 nA
Sleep, levels on (``sleep_current_clocked``)  1 uA      14.1 nA  11.4 nA  57.6 nA
Logic's share, levels off                     reported  0.94 nA  0.76 nA  7.9 nA
Logic's share, levels on                      reported  11.6 nA  9.2 nA   31.3 nA
Wake-up error (``wake_up``)                   0.4 mV    0        0.0001   0
Both-on count (``plate_overlap_pd``)          0         0        0        0
Energy to first sample (``energy_wake``)      reported  516 pJ   455 pJ   585 pJ
============================================  ========  =======  =======  =======

The energy of a single-shot conversion is taken from the supply current of the
``wakeup`` bench, integrated from the falling edge of ``pd`` to the ADC sample
0.97 T later at 50 kS/s. At ten conversions a second the front end then
averages 10 x 516 pJ + 1.8 V x 3.9 nA, about 12 nW at tt, of which 7 nW is
the sleep current. The ADC and the sources of ``iref`` and the levels are not
included.

The ``wakeup`` bench sleeps for 45 us between a conversion and the wake-up.
Inside the OTA some nodes have no path to a rail while the bias is off and
drift on their leakage for far longer than that. A run with a 1 ms sleep (tt,
50 ns time step), and a run with the clocks, ``iref`` and the levels left
running through the sleep, gave the same first conversion within 0.1 uV
(``signoff sim`` outside CI on commit 362fa67, OTA and bias as schematics).

7 Self-test
-----------

A self-test is requested by a rising edge on ``st_start``. ``khucap_ctrl`` then
parks the sensor and Cb at ``vss`` and runs three conversions, one a ``clk``
period, with the test capacitors stepped as in the following table. Each level
is a ratio of MIM units, so it holds at every corner.

======  ========================  =========================  ==========  =================
Step    Controls                  Test capacitors            ``vout``    Expected {hi, lo}
======  ========================  =========================  ==========  =================
-1 pF   ``st_dn``                 Ct_n rises in transfer     0.7 V       00
0 pF    ``st_up``, ``st_dn``      both step                  0.9 V       01
+1 pF   ``st_up``                 Ct_p falls in transfer     1.1 V       11
======  ========================  =========================  ==========  =================

The comparators are strobed at 18 us of each step. ``st_done`` rises four ``clk``
cycles after the request, with ``st_pass`` set when the six result bits equal
``00_01_11``, and ``st_en``, ``st_up`` and ``st_dn`` return low at the same edge.
A request during a sequence is ignored, and a request held high runs one
sequence, whose result then stands until the next request. ``rst_n`` clears every
output at once. The sequencer leaves reset at the second rising edge of ``clk``
after ``rst_n`` rises, so a request pulse that ends before the third edge is lost,
while a request held high through reset is taken. An asserted ``rst_n`` inside a
transfer moves the drive plates and spoils that one conversion, and a sequence cut
by reset must be requested again.

Outside self-test both test plates are held at ``vss`` in both phases and the
comparators are held reset, so ``cmp_hi`` and ``cmp_lo`` stay low.

8 Production test procedure
---------------------------

The self-test parks the sensor, so a part whose sensor is open still passes it. The tester therefore also reads one normal conversion
on ``atest``. The procedure is as follows.

1. Apply the supply, ``iref``, the levels and the clocks, assert ``rst_n`` for at
   least one ``clk`` cycle and release it.
2. Set ``vthl`` = 0.85 V and ``vthh`` = 0.95 V, raise ``st_start`` and wait for
   ``st_done``, at most 64 ``clk`` cycles.
3. Pass the part only if ``st_pass`` is 1 and ``st_result`` is ``000111``.
4. With ``st_up`` and ``st_dn`` low (``khucap_ctrl`` leaves them low after the
   sequence), set ``ten`` = 1 and ``tsel`` = 0, so that ``atest`` carries
   ``vout``. Let two conversions pass, then read ``atest`` at 19.5 us of the
   third period into the tester's 20 pF with 100 Mohm.
5. Compare that reading with ``0.9 V + 0.2 V/pF (Cs - 3 pF)`` for the sensor or
   fixture capacitor on the part. The window must allow for the on-chip
   capacitors, which spread against the fixed external one: with 3 pF the
   corners gave 0.833 to 0.979 V (``offset`` row). An open sensor reads about
   0.3 V (``recovery_open``), far outside it.
6. Set ``ten`` = 0. ``atest`` is then pulled low.

The ``testmux_read`` row bounds the difference between ``atest`` and ``vout`` at
the sampling instant, for every code and corner, at 1 mV.

9 Model
-------

A Python model (``model/``) computes the settled output, the transfer waveform
and the noise from parameters that block simulations give at the same corner.
The settled output solves the charge balance on the sense node::

    Cf (vout - vreset) = sum Ci dVi - q_inj + Ctot balance(vout)

where ``dVi`` is the step of each drive plate, ``q_inj`` the charge injected
into ``sns`` when ``ph1e`` opens, ``Ctot`` every capacitance on ``sns``, and
``balance(vout)`` the OTA's input, against ``vcm``, that holds ``vout``, which
carries its offset and finite gain. ``vreset`` is ``vrst`` plus the OTA's
current in the reset switch. The charge that ``ph1`` injects lands on ``vout``,
which the OTA restores before the transfer, so it leaves the settled output and is
only reported. The transfer integrates
``C_eff dvout/dt = Iout(Vid)`` with the OTA's static output current, scaled so
that its small-signal slope gives the loop's time constant, so the step slews at
the boosted current and then settles linearly. The noise adds the OTA's density
through the closed loop, the reset switches and the OTA current sampled on the
reset nodes, and kT/C of the drive plates.

The ``model`` bench simulates, at each corner, the OTA and bias at DC (balance
and output current against Vid), the switch network alone (Cf, Cb, Ct and the
parasitics by AC, the reset resistance, the charge of ``ph1e``), and the loop with
those capacitors (time constant and input noise density), and then runs five
conversions of the whole front end on transistors. Its figures in the CI run are
given in the following table.

.. include:: table_model.rst

10 Logic
--------

``khucap_ctrl`` holds 20 flip-flops. While ``pd`` is high, a self-test in
progress is abandoned without raising ``st_done`` and its partial result is
cleared at the next clock edge, while the result of a finished sequence is
kept. ``st_en``, ``st_up`` and ``st_dn`` fall asynchronously with ``pd``, so the
clock may be stopped. A request after power-down needs a new rising edge of
``st_start``, taken from the third clock edge after ``pd`` falls.

The logic is checked by a self-checking testbench around a model of the front
end, whose comparator decisions follow the model's self-test levels, and by a
reset test in Icarus that fails on any unknown output.
The testbench covers a passing sequence, every wrong code at each step, the two
thresholds exchanged, ``st_start`` held high or raised again during a sequence,
``rst_n`` asserted inside each transfer, and ``pd`` raised in idle and inside
each step with the clock running or stopped. The logic runs through the stock
OpenROAD flow on sky130hd, routed on the 2.5 us clock of the fastest rate with a 5% derate and
timed one Liberty view at a time (ss_100C_1v60 and ss_n40C_1v60 for the slow
corner, ff_n40C_1v95 for the fast one). Its figures are in the electrical
characteristics (rows ``logic_*`` and ``flow_*``).

11 Area
-------

The areas are given in the following table (CI run of commit 362fa67).

=================================  ==========  =============================================
Part                               Area (um2)  Source
=================================  ==========  =============================================
``ota``                            11374       drawn cell, bounding box
``bias``                           2537        drawn cell, bounding box
Capacitors (19 MIM units)          9400        estimate, 22.2 um units, not drawn
``khucap_ctrl``                    1102        placed standard cells with taps
=================================  ==========  =============================================

12 Limitations and items not verified
-------------------------------------

The following were not verified, or were verified only outside CI.

- The switch network, the comparator, the test mux and the capacitors are not
  drawn. They are simulated as schematics with estimated wire loads.
- Noise is an estimate from .noise and kT/C. ngspice has no periodic noise
  analysis and its devices are silent in transient.
- Mismatch is run in CI at tt only. The extreme corners were run outside CI and
  are recorded in the mismatch record.
- The corner crossings (slow and hot, fast and cold, fast and hot at 1.71 V, and
  the passives against the transistors) were run outside CI, on commit 82786ee,
  with the power-down devices in place but before the sense node's pull-down
  was lengthened from 0.5 to 4 um, and every binding row holds there, with
  ``iref`` at 0.8 and 1.2 uA too. The least margins are ``ota_gain`` at 61.4 dB
  and ``ota_gm`` at 212 uS (ff, 85 C, 1.71 V), and slew at 2.91 V/us (ss, 85 C),
  2.73 V/us with ``iref`` at 0.8 uA (ff, 85 C, high RC). The ripple bench gives
  0.154 mV at worst there (ff_cold), and the sense node dips by 174.6 mV at
  ff_cold, which is kept as the row ``sns_excursion_down_cold``.
- The logic's timing uses one set of wire parasitics at both corners, because
  the flow's kit files hold a single extraction rule set.
- The routed logic is not checked for DRC or LVS in CI beyond the router's own
  check and the antenna check, and the flow's LVS target fails as installed.
  Magic's full DRC style and the kit's KLayout deck (sky130A_mr, front end and
  back end), run outside CI on the GDS of ``make flow``, found no violation. The
  library's clkdlybuf4s15 delay cells, in which Magic flags licon.8a, are kept out
  of the flow. LVS of the logic was not run.
- The model's settling, slew and noise figures are printed beside the transistor
  benches but not held to them. Only the settled output is compared, within 4 mV.
- The mismatch run, the load sweep, the sense-plate parasitic sweep, the
  leaking-sensor run and the convergence run were made before the plates were
  driven through the gaps and before the power-down was added, on the commits
  that their records name, and were not repeated on the present design. The
  model's 41-point sweep and noise histogram were made on commit f215e67,
  before the power-down.
- The sleep benches include ``khucap_ctrl`` as the transistors of a netlist
  that Yosys synthesises at the tt Liberty view, not as the routed netlist of
  the flow, whose buffers are left out. The kit's cell netlists give no junction
  areas, so the logic's junction leakage is left out too.
- Wake-up is run in CI from a 45 us sleep with the clocks stopped and the levels
  and ``iref`` off, at 50 kS/s. A 1 ms sleep, and a sleep with the clocks,
  ``iref`` and the levels left running, were run at tt only, outside CI, and
  gave the same first conversion within 0.1 uV. Power-down at 400 kS/s was not
  run.
- At 400 kS/s only the rate error, the nonlinearity and the supply current are
  run. Noise, ripple, start-up, recovery, the mode change and the self-test are
  run at 50 kS/s only.
- The input well's hold was simulated with the kit's junction leakage only, 6 to
  16 pA at DC over the corners, which droops the well by less than 0.03 mV in a
  transfer. The n-well to substrate diode is not in the extracted netlist.
