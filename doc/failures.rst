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

The noise row is missed at every corner, 2.07 to 2.40 fF rms against 1.0 fF
(``noise`` bench, worst at ss_cold). The OTA's transfer-phase noise is 2.2 fF of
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

14 First comparator decision after a long precharge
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

15 OTA gain at the hot low-supply crossings
-------------------------------------------

The ota_gain row (60 dB or more over ``vout`` 0.45 to 1.45 V) is missed at three
of the five crossings: 58.23 dB at ss_hot, 57.23 dB at ff_hot_low_vdd and
59.81 dB at ss_low_rc (``ota_dc`` bench, ``make crossings`` on commit 8eb8d1b,
recorded in khucap corner crossings, section 2.1). The gain at 0.9 V is still
62.6 to 63.6 dB there, and the least gain over the range is 46% below it at
both hot crossings with 1.71 V. The crossing decks of ss_hot and ff_hot_low_vdd,
run again with the gain printed over the range, put the least gain at the top,
``vout`` = 1.45 V, and keep 60 dB or more up to 1.35 V. ss_low_rc equals ss_cold, where
the row is already pending, because resistor and capacitor corners do not enter
``ota_dc``. M1's source-drain voltage is 0.360 V at ss_hot and 0.279 V at
ff_hot_low_vdd, the least of the crossings (0.279 to 0.494 V). The conversion rows still hold at
these crossings (nonlinearity 0.027% at worst against 0.1%, span 0.710 to
0.905 V). The OTA was not changed for this.

16 Conversion after self-test at ff_hot
---------------------------------------

The mode_change row is missed at ff_hot. The first normal conversion after the
self-test sequence lies 3.74 mV below the settled conversion before it, against
0.2 mV, while tt and ss_cold give 0.047 and 0.015 mV (``modechange`` bench,
``signoff sim`` on commit 8eb8d1b). The self-test ends with both test plates
driven low, so they float from -0.6 mV. In a run of the same deck at ff_hot whose
sequencer did not start, both plates floated at 0.699 V and moved by 0.3 mV a
period. The likely cause is the leakage of each plate's switches toward that
level at ff_hot, whose charge reaches ``Cf`` through the test capacitor during the
transfer. It was not confirmed with a run of the switches alone, and the number
of conversions until the error falls below 0.2 mV was not measured. The switch
network was not changed.
