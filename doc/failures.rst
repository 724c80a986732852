.. ------------------------------------------------------------------------------
.. failures.rst               design failures met, with cause and fix
.. ------------------------------------------------------------------------------

khucap design failures
======================

Each note gives what failed, its cause and its fix, in the order met. Attempts at
a limit that is still missed are numbered under that limit.

1 Switch decode leakage at ff_hot
---------------------------------

The switch network drew 380 to 430 nA between clock edges at ff_hot in its first
cut. Its decode used ``pfet_01v8`` at L = 0.15 um, and a unit-device run gave
about 31 nA per off PMOS at that length (1.9 nA at 0.18 um, 6 pA at 0.25 um).
Every logic PMOS in the switch network and the test mux is now L = 0.25 um, and the
static current fell to 0.3 nA.
