.. ------------------------------------------------------------------------------
.. failures.rst               design failures met, with cause and fix
.. ------------------------------------------------------------------------------

khucap design failures
======================

Each note gives what failed, its cause and its fix, in the order met. Attempts at
a limit that is still missed are numbered under that limit. The figures of notes 1
to 11 come from the block testbenches run on each leaf while it was sized, which
are not committed. Note 12 names the bench that made each of its figures.

1 Switch decode leakage at ff_hot
---------------------------------

The switch network drew 380 to 430 nA between clock edges at ff_hot in its first
cut. Its decode used ``pfet_01v8`` at L = 0.15 um, and a unit-device run gave
about 31 nA per off PMOS at that length (1.9 nA at 0.18 um, 6 pA at 0.25 um).
Every logic PMOS in the switch network and the test mux is now L = 0.25 um, and the
static current fell to 0.3 nA.

2 OTA mirror ratio set by width
-------------------------------

A 5 um against 3 um mirror at L = 4 um gave 0.52 uA instead of 0.6 uA, because
the two widths fall in different model bins. Ratios are now made of identical
W = 1 um, L = 4 um units, and other copies are 1:1.

3 OTA input pair short of current
---------------------------------

With L = 0.5 um the input devices carried 0.39 to 0.43 uA against 0.52 to 0.59 uA
in the followers, because DIBL acts on their unequal Vsd (0.39 V against 0.68 V),
and Gm was only 153 to 170 uS. The pair and the followers are now 20/1 um, with the
shorter shunt of note 4.

4 Slow PMOS FVF shunt
---------------------

A long hvt shunt (1/5 um) left the FVF loop near 20 MHz and the shunt and sink
margins at 0.12 V at ss_cold. The shunt is now hvt 1/1 um, whose Vsg stays above
1.08 V at ff_hot, and the margins at ss_cold are 0.22 V or more.

5 Phase margin lost to a long output mirror
-------------------------------------------

Output mirrors at L = 3 um (PMOS) and 4 um (NMOS), chosen for gain, put the mirror
poles at 10 to 13 MHz and the phase margin at 54.8 deg. The mirrors are now PMOS
8/2 um and NMOS 1.5/3 um, and the margin is 65.4 deg at the worst corner.

6 Crossover above 3 MHz
-----------------------

Itn = 0.8 uA raised Gm to 262 to 293 uS and the crossover at Cs = 1 pF to 3.2 to
3.6 MHz. Itn is back at 0.6 uA, with M3 and M4 at L = 3 um to hold Gm at 225 uS or
more.

7 Noisy FVF sinks
-----------------

Sinks made of three moderate-inversion units added as much noise as the
followers. Each sink is now a single 1/12 um device.

8 StrongARM kickback
--------------------

A plain clocked tail (1/0.5 um) kicked ``vout`` by -17 to -29 mV, because the input
pair's channel charge was drawn at once when the tail switched. A long
current-limiting device (0.5/20 um) in series with the tail switch brought the kick
at the decision to -1 to -3.7 mV.

9 No operating point for a narrow long NMOS
-------------------------------------------

``nfet_01v8`` at W = 0.42 um and L = 20 um gives a NaN operating point at ss and
-20 C. The long tail devices are W = 0.5 um.

10 Comparator offset with hysteresis
------------------------------------

The NAND latch loaded the two StrongARM outputs differently in each state, which
gave a 2.4 mV systematic offset with hysteresis. Two inverters on each side now
give both outputs the same load in every state, and the trip point is within
0.2 mV in both directions.

11 Window comparator leakage at ff_hot
--------------------------------------

With ``st_en`` low the window comparator drew 0.43 uA at ff_hot from about 10 um of
off PMOS at L = 0.15 um in its logic and strobe gate. Those PMOS are now
L = 0.25 um, as in the switch network (note 1).

12 Noise row missed
-------------------

In the first build the noise row was missed at every corner, 2.07 to 2.40 fF rms against 1.0 fF
(``noise`` bench, worst at ss_cold). The OTA's transfer-phase noise was 2.2 fF of
it. In the kit's model the channel noise of ``nfet_01v8`` stays near 2qI at every
inversion level, so every current-carrying device of the input and intermediate
stages adds about as much as an input device, and the excess factor against Gm is
near 50 rather than the 5 of the budget. At ss_cold the diodes M3 and M4 gave 46%
of the output noise, the sinks 18%, the four input PMOS 26% and the later stages
8%.

Attempt 1 kept the complementary FVF stages and changed the output mirror to
K = 1, raised Itp to 1.43 uA with 80/1 um input devices, and degenerated the diodes,
mirrors and sinks with ``res_high_po_0p35`` resistors of 92 to 300 kohm. The project's ``noise`` bench, run with
``signoff sim`` on a copy of the design, gave 1.11 fF at ss_cold, 1.05 fF at tt and 0.96 fF at ff_hot,
with the offset spread falling from 40 to 12.4 mV (3 sigma) and the least gain
rising to 62 dB. It also cost 16.5 uA of supply at tt and left 2.48 V/us of slew at
ss_cold. It missed the row and changes the OTA's mirror ratio and current budget,
which must be reviewed before it is taken, so it was not adopted. Two sub-steps
failed on the way: 50 kohm on the output pull-down mirror cut the falling slew at
ss_cold to 1.69 V/us, because the pull-down's source rose above ``vout`` at large
current, and a PMOS mirror ratioed 2/4 against 6/4 um gave 1:1.7 instead of 1:3
(Vt 36 mV higher at the wider width). About 21% less noise power is still needed
at ss_cold. More input current would take the supply past 20 uA, and more load
capacitance needs a stronger large-signal pull path to keep the slew row.

Attempt 2 (commit 5656210, ``noise`` bench and every other bench run with
``signoff sim`` at tt, ss_cold and ff_hot) kept the complementary FVF stages and
changed:

- output mirror K = 1, one pull-up ``Mu1`` and one pull-down ``Md1``; the summing
  loads and the pull-up copies 12/1.5 um (a 8/2 um PMOS limited the rising edge to
  29 uA at ss_cold, about half of what K = 2 gave); pull-down 6/3 um, not
  degenerated, long enough for 60 dB (3/1 um gave 57.4 dB at ff_hot);
- ``M3``, ``M4``, ``M7``, ``M8`` 2/1 um with three 51 kohm ``res_high_po`` units
  (w 0.35, l 50) in series under each; FVF sinks of three 2/4 um units over three
  resistor units; the iref diode of two units over four and a half resistor units,
  so the sinks copy it at 1.5 : 1 with equal drops (0.23 V); nb taken from the iref
  diode through one resistor unit that carries no DC current;
- PMOS shunts 4/1 um (hvt) for the sinks' Vds at ss_cold;
- Itn = 0.43 uA (pb diode of two units against one source unit): with Itn =
  0.87 uA the current gain was 1.5 times higher for the same large-signal current,
  and the same slew needed about 14 pF instead of 10 pF;
- a load of ten 1 pF ``cap_mim_m3_1`` units at ``vout`` (the load sweep).

Figures (noise at 85 C, Cs = 5 pF): noise 0.643 / 0.672 / 0.617 fF at tt /
ss_cold / ff_hot, transfer 0.576 / 0.601 / 0.552 fF, of which below 100 kHz
0.280 / 0.288 / 0.282 fF, reset 0.143 / 0.159 / 0.129 fF, plates 0.249 / 0.254 /
0.243 fF, tau 205 / 209 / 210 ns, input density at 1 MHz 30.6 / 30.3 / 31.0
nV/rtHz. Slew 5.50 and 4.93 V/us (1p, 5p) at tt, 4.24 and 3.20 at ss_cold, 5.92
and 5.21 at ff_hot; settling 0.59 / 0.87, 0.51 / 0.87, 0.57 / 1.23 us; phase margin
80.7 / 83.9, 80.3 / 83.3, 82.2 / 85.1 deg (1p / 5p); supply 15.66 uA at tt;
OTA gain at least 61.5 / 61.0 / 60.5 dB; M1's Vsd 0.30 / 0.39 / 0.21 V; INL 0.011 /
0.008 / 0.018 %; span 0.798 / 0.710 / 0.904 V; gain error -0.20 % and conversion
error 1.3 mV at tt; self-test ok at every corner (0 pF step at 0.8998 V, mismatch
sigma 6.4 to 6.7 mV at the output). It met the noise row with margin but missed
``ota_gm`` at ff_hot: 195 uS against 200 uS (242 uS at tt), because Gm falls with
the followers' current and Itn was halved. Not taken.

Attempt 3 (commit ac978f2, every bench run with ``signoff
sim`` at tt, ss_cold and ff_hot) changed two things against attempt 2:

- the pb branch under ``Mn1`` has three resistor units instead of four and a half,
  so Ipb is about 1.2 uA and Itn 0.59 uA instead of 0.43 uA: Gm at least 307 / 343 /
  243 uS at tt / ss_cold / ff_hot, so ``ota_gm`` is met at ff_hot with 21 % margin;
- the load sweep (``doc/load_sweep.rst``) was repeated on this OTA and the load
  raised to eleven 1 pF MIM units, which at ss_cold (cap high) keep the rising edge
  at 3.1 V/us.

Figures (noise at 85 C, Cs = 5 pF; tt / ss_cold / ff_hot):

- ``noise``: 0.668 / 0.701 / 0.636 fF; transfer 0.603 / 0.633 / 0.573 fF, below
  100 kHz 0.274 / 0.282 / 0.276 fF, reset 0.144 / 0.162 / 0.130 fF, plates 0.249 /
  0.254 / 0.243 fF; tau 172 / 173 / 178 ns; input density at 1 MHz 29.9 / 29.7 /
  30.3 nV/rtHz;
- ``settling``: slew 5.22 / 3.97 / 5.74 V/us falling (1p) and 4.72 / 3.10 / 4.99
  V/us rising (5p); settling 0.50 / 0.44 / 0.44 us (1p) and 0.74 / 0.72 / 1.07 us
  (5p);
- ``loop``: phase margin 79.4 / 78.8 / 81.3 deg at 1p (crossover 1.45 / 1.50 / 1.24
  MHz) and 83.0 / 82.2 / 84.4 deg at 5p;
- ``ota_dc``: Iq 14.71 / 13.83 / 15.58 uA, x headroom 0.615 / 0.397 / 0.846 V, y
  headroom 0.365 / 0.347 / 0.384 V, M1's Vsd 0.301 / 0.387 / 0.206 V, Gm at least
  307 / 343 / 243 uS, gain at least 62.95 / 62.50 / 61.82 dB;
- ``power``: 16.92 uA at tt (16.18 / 17.83 uA at ss_cold / ff_hot), comparator
  outputs below 12 uV;
- ``linearity``: INL 0.009 / 0.007 / 0.016 %, span 0.799 / 0.710 / 0.905 V; at tt
  gain error -0.17 % and conversion error 1.07 mV;
- ``startup`` 0.008 / 0.007 / 0.010 mV; ``testmux`` read error 0.068 / 0.166 /
  0.049 mV, off 0.00001 / 0.00001 / 0.0004 mV.
- ``offset`` at tt: -0.28 mV; over 20 mismatch samples sigma 5.6 mV at the
  output (-18.2 / +15.2 mV at 3 sigma), about 1.9 mV at the OTA input;
- ``selftest``: ok, 4 cycles, 0 pF step at 0.8997 to 0.8998 V at tt, ss_cold and ff_hot, 10 of 10
  mismatch samples pass with the 0 pF step's sigma 7.0 to 7.1 mV, so at 3 sigma it keeps
  about 29 mV to each window edge (target 15 mV).

Every row is met at every corner, and noise is under the 0.81 fF target at every
corner. The test plates were later held at vss instead of floating and the load
cut to ten units (note 18), which moved noise to 0.691 / 0.736 / 0.778 fF at
ff_hot / tt / ss_cold. Targets of the plan not met: the g3 and g4 poles sit at 14 to 18 MHz
(phase of Gm at 2 MHz: 7.5 deg from g3, 4.8 deg more from s1 and s2, 4.3 deg from
nd at tt), under the 20 MHz of DR-18, which the margins above absorb because the
crossover is 1.5 MHz at most; the FVF sinks keep 0.095 V over Vdsat at ss_cold
(target 0.1 V); M1 keeps 0.12 V at ff_hot; the time constant (172 to 178 ns at
85 C) is above the 110 to 140 ns window, set by the slew sweep; the bias draws
2.2 uA against its 1.5 uA line, inside the 18.3 uA total.

Where the noise goes (per-device .noise of the transfer phase at ss, 85 C, share
of output noise power): the four input PMOS 58 %, ``M3`` and ``M4`` 12 % (half of
it flicker below 100 kHz), their resistors 8 %, the sink resistors 7 % and sink
devices 3 %, ``Nd`` and ``Md1`` 5 %, all later stages together 4 %. Below 100 kHz
``M3`` and ``M4`` are the largest part. A lower total would need more input
current (density falls as 1/Itp; Itp 1.67 uA needs a 5 : 3 ratio and a 0.25 V
drop in the sinks, which ss_cold does not leave), a larger ``M3`` (its gate area
lowers the g3 pole further) or more load (the rising slew at ss_cold is at 3.1
V/us).

13 Sense node jumped the wrong way at the transfer edge
-------------------------------------------------------

At the ``ph2`` edge the Cb plate rose before the sensor plate fell, so with
Cs = 5 pF at ss_cold ``sns`` first rose by 99 mV and ``vout`` by 66 mV before the
real step (``settling`` bench). The 4 um pull-down of the sensor plate had about
three times the time constant of Cb's transmission gate. A late copy of ``ph2``
(about 1 ns) on Cb's high side was tried first and overshot the other way: the
sensor plate then fell alone, and ``sns`` fell by 491 mV at 5 pF and by 247 mV
at 1 pF before Cb followed. The fix keeps both plates on ``ph2`` and widens the
sensor plate's pull-down to 12 um, so both plates step together. The wrong-way
excursion is now 9 mV at ss_cold and 21 mV at tt and ff_hot with 5 pF, and 43 to
59 mV with 1 pF, where the net step is upward (``settling`` bench, schematic, on
commit 300200e).

14 Phase margin lost to the drawn wiring
----------------------------------------

On the extracted OTA and bias the ``core_loop`` bench gave 44.6 deg at tt with
Cs = 1 pF against 58.1 deg on their schematics without wire loads, and the row
asks for 55 deg. Magic extracted 20 to 32 fF on each FVF node, against the 3 fF
that the wire-load estimate assumed, and 9.2 fF between ``g3`` and ``g4``, whose
metal3 spines and metal2 tracks ran side by side. Removing the extracted
capacitance of one net pair at a time from the netlist showed that ``g3`` and
``g4`` cost most of the margin, then ``fa`` and ``fb``, then ``s1`` and ``s2``.
Every wire here costs about 0.085 fF/um, almost all of it fringe, so only shorter
wires help. The layout now keeps the two halves of the OTA on opposite sides of
the spine block, puts the tracks of those nets next to their devices, stacks the
rows so that each of those nets crosses at most one other row, and ties each
diode's drain to its gate contact on metal1. That brought the coupling between
``g3`` and ``g4`` below 0.5 fF and the margin to 49.7 deg at tt (49.7 to
50.6 deg over the corners), still 5 deg short. About half of what remains on
``g3`` is in the devices' own contacts and gate poly. The final OTA and bias,
with eleven 1 pF MIM units at ``vout``, cross over near 1.5 MHz, and the
extracted pair keeps 74.8 to 78.6 deg at Cs = 1 pF over the corners
(``signoff run`` of the core configuration), so the row is met.

15 Resistor implant lost in the second GDS
------------------------------------------

With the ``res_high_po`` degeneration drawn, LVS of ``bias`` found
``res_generic_po`` devices where ``ota`` matched, although both cells placed
the same resistor cell. Both cells are written by one Magic session, and the
second GDS held that cell without its ``urpm`` implant (86/20). Each cell now
draws device cells of its own, named after it, and both cells match.

16 First comparator decision after a long precharge
---------------------------------------------------

The first ``comparator`` bench strobed the window comparator every 400 ns with
100 ns high during one transfer and ramped ``vout`` through both thresholds. In 6
of the 8 runs that finished, the first strobe of the run left a latch high with
``vout`` 24 mV below vthl and 124 mV below vthh, and 4 of these runs failed their
search (ff_hot and samples 1, 2 and 5 at tt). At ff_hot with ``vout`` held at
0.90 V, the first strobe left ``cmp_lo`` low, and every later strobe set it high.
The first evaluation after the precharge of the reset phase did not resolve
within 100 ns, while evaluations 300 ns apart did. The cause inside the StrongARM
was not examined. The bench now makes one decision a conversion on the fixture's
1 us strobe, as the self-test does, and finds each trip point by bisection
(``signoff sim`` of ``comparator`` on commit 8eb8d1b). A strobe much shorter than
1 us is not covered by any bench.

17 OTA gain at the hot low-supply crossing
------------------------------------------

The ota_gain row (60 dB or more over ``vout`` 0.45 to 1.45 V) is missed at one of
the five crossings: 58.21 dB with ff devices at 85 C and 1.71 V (``ota_dc`` bench,
``make crossings`` on commit 67395fd, recorded in khucap corner crossings). The
gain at 0.9 V is 62.5 dB there, and the least gain over the range lies at the top
of it, where the output pull-up loses its drain-source voltage at the low supply.
The first build missed it at three crossings (58.23 dB at ss, 85 C, 1.71 V,
57.23 dB at ff_hot_low_vdd and 59.81 dB at ss with low RC, commit 8eb8d1b). The
resized OTA keeps 60.2 and 60.7 dB at the other two. The conversion rows still
hold at that crossing (nonlinearity 0.027% against 0.1%), and the OTA was not
changed for it. The miss stands in the pending list.

The gain falls from 62.5 dB at 0.9 V to 60.3 dB at 1.35 V and 58.2 dB at 1.45 V
there. A second attempt resized the four pull-up devices (P1, P2, Pm, Mu1) of the
schematic and ran ``ota_dc`` at the crossing (``signoff sim --schematic`` on commit
535b68f, where the schematic gives 58.33 dB against 58.21 dB extracted). Sizes of
24/1.5, 24/2.25, 32/2 and 32/3 um gave 58.67, 59.48, 59.55 and 60.09 dB. Only 32/3
passes, by 0.09 dB on the schematic, and it puts four times the gate area on
``s1`` and ``s2``, whose poles already set the phase margin, and on the node that
drives the rising slew at ss_cold. It was not taken, and the sizes stay as drawn.

The third attempt lengthened both halves of the output stage, since the pull-down
also sets the output conductance at the top of the range. With P1, P2, Pm and Mu1
at 32/3 um and Nd, Md1 at 8/4 um the schematic gave 60.87 dB at the crossing, and
the redrawn core (commit 09a621b) 60.67 dB extracted, DRC clean and LVS matched.
In the CI run of commit 741532e every row still holds at the three corners: phase
margin 68.2 deg or more (77.6 before), slew 3.05 V/us at ss_cold (3.15 before),
settling 0.76 us or less (1.06 before), noise 0.787 fF at ss_cold (0.778 before)
and ``ota_gain`` 64.1 dB or more. ``make crossings`` on the same commit meets
every binding row at the five crossings, with ``ota_gain`` 60.67 dB at ff, 85 C
and 1.71 V, so the miss is closed. The OTA is 7669 um2 (7186 before). The
output offset at 3 sigma rose from 16.6 to 20.8 mV at tt, and the self-test zero
step keeps 26.7 mV or more to each window edge at 3 sigma (30.8 mV before), against
15 mV (``make mismatch`` on commits 67395fd and 741532e).

18 Floating test plates drifted at ff_hot
-----------------------------------------

With both switches of each test plate open outside self-test, the mode_change row
was missed at ff_hot. The first normal conversion after the self-test sequence lay
3.74 mV below the settled conversion before it, against 0.2 mV, while tt and
ss_cold gave 0.047 and 0.015 mV (``modechange`` bench, ``signoff sim`` on commit
8eb8d1b). The self-test leaves both plates at vss, and each plate's high-side lvt
NMOS (3 um, 0.8 V across it when off) leaked about 0.4 nA at ff_hot toward
``vexc``. That current reached ``Cf`` through the test capacitor during the
transfer.

A T-switch on the high side, with its middle node at vss when off, stopped that
leak (commit 32d3bcf), but the full ``signoff run`` of that commit then missed the
settling row at ff_hot by a wide margin (8.76 us at Cs = 1 pF, 8.45 us at 5 pF).
When ``ph1e`` first pulls the sense node to ``vcm`` the floating plates follow it
through their 1 pF to about 0.5 V, and from there they leaked back toward vss by
about 0.5 mV a microsecond, so ``vout`` drifted through the whole transfer. The
same happens after every power-up, and a floating plate has no level that is
right both after power-up and after a self-test. The mode-change bench now takes its
operating point with the sense node at ``vcm``, as in reset, so its reference
conversion starts settled.

The plates are now held at vss by their low-side switch through both phases
outside self-test (``ct*_lo = st_en_n | ...``) and are never opened, so they
neither drift nor sample the two kT/C charges of a plate that is reset and then
opened. The ``noise`` bench again counts both test capacitors in its plate term.
The 2 pF that the held plates add to the sense node lowered the slew of the 5 pF
edge at ss_cold to 2.93 V/us with eleven load units, so the MIM load is now ten
units. The figures of the change (``signoff sim``, schematic switch network and
extracted core) are mode_change 0.0004 mV at ff_hot, noise 0.691 / 0.736 /
0.778 fF at ff_hot / tt / ss_cold, slew 3.15 V/us and settling 0.62 us at
ss_cold (Cs = 5 pF), and phase margin 77.6 deg or more. The high side keeps its
plain transmission gate.

19 Model slew from the small-signal time constant
-------------------------------------------------

The first form of the model's transfer moved ``vout`` at the smaller of the linear
rate (error over tau) and the OTA's static output current over the load. At tt
with Cs = 5 pF it gave 1.16 V/us and 1.25 us of settling, against 4.74 V/us and
0.49 us on transistors (``model`` and ``settling`` benches, ``signoff sim`` at tt,
on the model's first draft, before it was committed). The class-AB output current grows faster than
linearly with Vid, so on a large step the loop moves much faster than its
small-signal tau, and the linear term bounded the whole edge. The model now
integrates ``C_eff dvout/dt = Iout(Vid)`` with the OTA's static curve, scaled so
that its slope at balance gives the loop's time constant. It then gave 4.56 V/us
at tt, 2.84 V/us at ss_cold and 4.14 V/us at ff_hot, against 4.74, 3.15 and
4.98 V/us on transistors.

20 Model bench stalled on shared cores
--------------------------------------

The first three-corner run of the ``model`` bench took minutes at ss_cold for the
OTA deck, which runs in 5 s alone. The bench's own ngspice runs had no
``.spiceinit`` in their folder, so BSIM4 started a thread for every core and the
threads spun against the other simulations on the machine. Each deck folder now
gets a ``.spiceinit`` with ``set num_threads=1``.

21 Self-test restarted while st_start was held high
---------------------------------------------------

The sequencer took a request whenever ``st_start`` was high in its idle state. A
tester that held ``st_start`` high until it saw ``st_done`` got a new sequence at
the next edge, so ``st_done`` and the result stood for one clock cycle and were
then cleared. The logic bench found it in two cases, ``st_start`` held over the
whole sequence and ``st_start`` raised again during the +1 pF step and held past
done, with 14 failed checks (``signoff sim`` of ``logic`` on commit 6fc0f1d).

A request is now a rising edge of ``st_start`` seen while idle. The register that
keeps the last level of ``st_start`` is cleared by reset, so a request held high
through reset starts one sequence once the synchroniser releases the sequencer.
The ports and the timing of a pulsed request are unchanged. With the change,
``selftest`` at tt passed in 4 cycles with result code 7, and ``modechange`` at
tt gave 0 mV with the sequence as planned (``signoff sim``, run on the change
before it was committed as d6a6a7e). The logic bench gives no failure on commit
d6a6a7e.

22 Magic DRC errors in the routed logic
---------------------------------------

Magic's full DRC style flagged 30 licon.8a errors (poly overlap of a poly contact)
in the GDS that the flow routed in the CI run of commit c6d414f, while the kit's
KLayout deck (sky130A_mr, front end and back end) found none. Both were run
outside CI. Every error lay in one of the fifteen clkdlybuf4s15_1 delay cells that hold
repair had placed, two a cell, and Magic flags the same two in a lone
clkdlybuf4s15_1 read from that GDS. The flow now lists the clkdlybuf4s15 cells
as cells not to use, and hold repair takes clkdlybuf4s25_1 instead. ``make flow``
then gave no violation, all slacks positive (setup 4.88 ns and hold 0.64 ns slow,
setup 4.94 ns and hold 0.16 ns fast) and 980 um2, and both DRC decks found no error.

23 OTA Gm lost at ff_hot with the input wells on their sources
---------------------------------------------------------------

With the wells of Ma and M2 on ``xa`` and those of Mb and M1 on ``xb`` (commit
5259abf, extracted core), the ``ota_dc`` bench gives a least Gm of 54.2 uS and a
least gain of 51.4 dB at ff_hot, against 200 uS and 60 dB (240.2 uS and 64.1 dB
on commit be5fed2, with the wells on ``vdd``). The follower's Vsd fell from 0.223
to 0.067 V there and M1's Vsd from 0.200 to 0.061 V, so both left saturation. At
tt Gm fell from 307.3 to 259.6 uS and M1's Vsd from 0.296 to 0.169 V, and at
ss_cold Gm from 344.0 to 331.3 uS. The body effect had raised the threshold of
the four lvt input PMOS, and without it their Vsg is 0.15 V lower at ff_hot (the
x headroom rose from 0.846 to 0.999 V). Both ``xa`` and ``xb`` drop by that much
against ``fa`` and ``g3``, whose levels are set by the shunt and the NMOS diode.
A device driven at its source with its bulk on the source also has a
transconductance smaller by the slope factor.

The changes below were tried on the schematic (``ota_dc`` with ``signoff sim
--schematic`` at ss_cold and ff_hot, on copies of commit 5259abf with the device
table edited). Gm is the least over the output range at ss_cold and ff_hot.

=====================================================  ===============  ======================
Change                                                 Gm (uS)          Note
=====================================================  ===============  ======================
none (schematic)                                       329 / 66
input PMOS ``pfet_01v8``                                                x headroom 0.028 V at ss_cold
M3, M4, M7, M8 ``nfet_01v8_lvt``                       334 / 129        M1's Vsd 0.12 V at ff_hot
as above, Msa and Msb 4/2 um                           325 / 183        follower's Vsd 0.17 V
as above, Msa and Msb 2/2 um                           294 / 192        follower's Vsd 0.24 V
lvt diodes, 4/2 um shunts, two diode resistor units    258 / 178
lvt diodes, 2/2 um shunts, four diode resistor units   348 / 160
lvt diodes, 4/2 um shunts, pb branch on two units      414 / 226        OTA 15.2 / 16.7 uA
=====================================================  ===============  ======================

Only the last meets ``ota_gm`` at ff_hot. It raises Itn and the OTA's current by
about 1 uA, and Gm at ss_cold by a quarter, and the other rows were not run on
it, so it was not taken. With the wells on their sources, ``ota_gm`` and
``ota_gain`` were missed at ff_hot. On the extracted core the ``core_loop`` phase margin at
ff_hot rose from 72.0 to 86.7 deg (Cs = 1 pF), because the crossover falls with
Gm.

The input row was then given one n-well on a net of its own, ``vw``, fed from
``vdd`` through eight ``pfet_01v8`` of 0.42/20 um in series with their gates on
``vss`` (about 5.6 Mohm at tt) and held to ``vss`` by four 10/10 um NMOS gate
capacitors (about 3.4 pF). At DC the well sits at ``vdd``, so the body effect,
the headrooms and Gm are those of the wells on ``vdd``, while ripple above a few
kilohertz is filtered before it reaches the gate-to-well capacitance of Mb and
M2. An .ac of ``vdd`` to ``vout`` in the transfer phase, with the levels, the
reference and the clocks on a clean supply (schematic netlists of commit be5fed2
with the bulks edited, run outside CI), gave these gains:

=========================  ===========  ===========  ===========
Input wells                1 kHz (dB)   50 kHz (dB)  1 MHz (dB)
=========================  ===========  ===========  ===========
on ``vdd``, at tt          -36.7        -36.7        -37.8
on their sources, at tt    -63.7        -63.6        -56.3
filtered, at tt            -36.8        -52.4        -56.8
filtered, at ss_cold       -37.2        -54.1        -57.0
filtered, at ff_hot        -36.1        -50.8        -54.2
=========================  ===========  ===========  ===========

Below about 3 kHz the well follows ``vdd`` again, but ripple that slow changes
little between the end of reset and the sample.

24 Input well still charging at the first conversions
------------------------------------------------------

With the filtered well alone (commit 23b3e70), ``startup`` gave 3.0, 3.9 and
5.4 mV at ss_cold, tt and ff_hot against 1 mV (``signoff run`` outside CI, same
result on the schematic with ``signoff sim``). The well charges through the
5.6 Mohm filter with a time constant near 20 us, so it is still rising during the
second conversion after the supply ramp, and the gate-to-well capacitance of Mb
and M2 carries that rise onto ``sns``. A shorter time constant would clear the
start-up row but lose the ripple row, because both are set by the same RC.

The switch network now refills the well to ``vdd`` in every reset through a
0.42/0.5 um PMOS gated by ``ph1e_n``, which opens one inverter ahead of the sense
switch, and the filter holds the well through the transfer. The OTA gains the
port ``vw`` for it. ``startup`` then gave 0 mV at every corner, but with the
refill the well starts each transfer at ``vdd`` and relaxes toward it, so
``psr`` rose to 0.17, 0.15 and 0.22 mV at tt, ss_cold and ff_hot. Eight hold
capacitors in place of four (about 6.8 pF) brought ``psr`` to 0.11, 0.10 and
0.15 mV, with ``startup`` at 0 mV (``signoff sim`` on the change, before it was
committed as 84d6cf9). A keeper of one diode-connected or off PMOS in place of
the resistor chain was also tried. It let the well sag by 0.26 V at ss_cold in
the benches that hold the transfer (kit leakage of the well, 6 to 16 pA), and
with the off PMOS ``ota_gm`` fell to 50 uS at ff_hot, so the chain stays. The
chain is now sixteen 0.42/10 um devices, the same resistance as eight of
0.42/20 um, because the kit's bin for 0.42/20 um has a negative CLM parameter at
ss and -20 C, which stopped the ngspice runs of the ``model`` bench (they check
model parameters, unlike the runs of ``signoff sim``).

25 Deeper sense-node dip once the plates are driven through the gaps
--------------------------------------------------------------------

The first cut of the driven decode (every plate at its reset level while ``ph2``
is low, one shared delayed copy of each input, the 12 um pull-down on the drive
plate kept) gave a dip of 179.0 mV on ``sns`` at the rising transfer edge,
Cs = 5 pF and ff_hot, against 178.2 mV with the floating plates (``signoff sim``
of ``settling`` at ss_cold and ff_hot on the change, before it was committed).
The rise at Cs = 1 pF and ss_cold fell from 179.8 to 179.1 mV. The floating
plates used to take kicks of about -2.7 mV as the reset switches opened, so they
stepped by about 0.797 V (``exc``) and 0.803 V (Cb). Driven, both step by the
full 0.8 V, which deepens the 5 pF dip by about 1%. Wider p-channel devices in
the gates that form the settled levels changed neither figure. The drive
plate's pull-down was cut to 11 um, matched to Cb's high side again: the dip was
176.7 mV at ff_hot and the rise at 1 pF stayed at 179.1 mV (``signoff sim`` of
``settling`` at ss_cold and ff_hot), with settling and slew unchanged to within
0.5%, and the CI run on a clean clone of commit d082fa9 met every row.

The corner crossings of that commit (``make crossings``) then gave a dip of
185.2 mV at ff_cold and 181.2 mV at ss_low_rc against the 178 mV row, where the
floating plates had given 186.4 and 183.0 mV on commit 90b38b1. Cb rises through
the 200 ohm source of ``vexc`` and its 10 pF at the pin, while the drive plate
falls straight to ``vss``, so with the fastest devices the drive plate runs ahead
and ``sns`` dips by the sensor's full step before Cb catches up. The dip falls by
about 2.5 mV for each micrometre taken off the pull-down, and the rise at 1 pF
does not move, because it is set by Cb's own edge. With 9, 8 and 7 um the dip at
ff_cold was 180.4, 177.7 and 174.6 mV (``signoff sim`` of ``settling`` at the
crossings and corners). The pull-down is now 7 um, which keeps 3.4 mV to the row
at the worst crossing. Settling at ff_hot with Cs = 5 pF rose from 0.51 to
0.54 us, and slew and the other settling figures moved by less than 0.5%.

26 The OTA's shunt loops kept running with the bias off
--------------------------------------------------------

The first power-down took only the bias lines off (``nb`` to ``vss``, ``pb``
to ``vdd``). With the FVF sinks off, each follower Ma and its shunt Msa form a
diode-connected pair, because ``fa`` follows ``xa`` through Ma, and that diode
feeds the input device M2 into the diode M4. The OTA then drew 2.24 uA at tt,
with ``fa`` and ``xa`` at 0.72 V and ``vout`` held at 0 (a scratch ngspice run
of the OTA schematic with its bias pins forced, outside CI). Pulling ``fa`` and
``fb`` to ``vdd`` to turn the shunts off made it worse, 331 uA, because Ma,
with its gate on ``vcm``, then carries ``vdd`` from ``fa`` to ``xa`` and on
into the diodes. The loop is now opened at its source: a 4/0.25 um PMOS header
sits between ``vdd`` and each shunt, off in power-down, and two small pull-ups
hold ``s1`` and ``s2`` at ``vdd`` so that Pm and Mu1 are off and the ``vout``
pull-down meets no pull-up (with the headers alone ``s2`` sat at 1.23 V). The
OTA then drew 0.16 nA in the same run. In normal operation the header adds
1.2 kohm in series with each shunt, whose 1/gm is 35 kohm, and drops 2.7 mV
(operating point at tt, outside CI).

27 The pb pull-up leaked through the test mux at ff_hot
-------------------------------------------------------

The first cut also pulled ``pb`` to ``vdd`` in power-down. The sleep bench then
gave 384 nA at ff_hot against 6.6 nA at tt, and a run with an ammeter on each
block's supply put 369 nA of it in the bias (``signoff sim`` at ff_hot outside
CI, on commit 81beba5). The current left through the test mux: its ``pb``
channel has an lvt PMOS whose gate sits at ``vdd`` while the channel is off, and
with ``pb`` at ``vdd`` it had 1.89 V across it down to the ``atest`` pull-down and
no gate drive to hold it off (0.59 uA in an operating point of the bias and
mux alone). In normal operation ``pb`` sits near 0.8 V and the same device
leaks 78 pA. The pull-up was removed. With the gate of the ``iref`` diode at
``vss`` the ``pb`` branch carries no current, so ``pb`` rests on its diode at
1.37 V at ff_hot and the sources Mqa and Mqb copy only the diode's leakage. The
bias and the mux then drew 0.78 nA at ff_hot in the same operating point, and
the sleep bench gave 3.9 nA at tt and 12.6 nA at ff_hot, of which 7.9 nA is
the logic (``signoff sim`` of ``sleep`` at every corner, outside CI, on the
change before it was committed).

28 The sense node's pull-down raised the noise estimate at 85 C
----------------------------------------------------------------

The CI run on a clean clone of commit 47c639c met every row, but the noise row
rose from 0.736 to 0.866 fF at ff_hot (0.783 to 0.830 at tt), and the part
below 100 kHz from about 0.32 to 0.55 fF. The noise bench takes the transfer
phase's noise from .noise down to 1 Hz, where any current into the virtual
ground is integrated on Cf, and the new 0.42/0.5 um pull-down on ``sns`` leaks
at 85 C even when off. Without the pull-down the bench gave 0.7365 fF at
ff_hot, and with it lengthened to 4 um 0.7392 fF (``signoff sim`` of ``noise``
at ff_hot outside CI, on commit 82786ee with the netlist edited). The pull-down
is now 4 um long. Its drain on ``sns`` is unchanged, and it still pulls the
node to ``vss`` within the power-down.
