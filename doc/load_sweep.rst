.. ------------------------------------------------------------------------------
.. load_sweep.rst             settling, slew and noise against load at vout
.. ------------------------------------------------------------------------------

Load sweep at vout
==================

The closed-loop time constant is set by a load capacitance at ``vout``, not by
the OTA's current gain (architecture section 4, DR-13, DR-16, DR-19). This sweep
chose that load for the revised OTA (K = 1, Itp 1.5 uA, degenerated diodes and
sinks, Itn 0.59 uA; the final sizes of ``xschem/gen/ota_bias.py``). It is made by

    make load_sweep

which rebuilds the ``switches`` netlist without its MIM load
(``KHUCAP_LOAD_UNITS=0``), runs ``scripts/load_sweep.py`` at ss_cold with a bench
capacitor ``cxl`` at ``vout`` (``signoff sim ... --at cxl=...``, one run at a
time), writes ``build/load_sweep.rst`` and rebuilds the netlists. The test plates
float (normal conversion). Slew and settling come from the ``settling`` bench at
ss_cold (-20 C, 1.71 V, cap high): Cs = 1 pF is the falling edge, 5 pF the rising
edge. The -3 dB frequency of the noise gain (the loop crossover at Cs = 5 pF) and
tau = 1 / (2 pi f-3dB) come from the ``noise`` bench at ss, -20 C; the noise
columns and "tau 85 C" from the same bench at ss, 85 C (the noise row's
condition). "Transfer" is the transfer-phase term, "Below 100 kHz" its part below
100 kHz, which does not move with the load.

==========  =====  ===  ========  ============  ============  ===========  ===========  ==========  ========  =============
Added load  f-3dB  tau  tau 85 C  Slew 1p fall  Slew 5p rise  Settling 1p  Settling 5p  Noise 85 C  Transfer  Below 100 kHz
pF          MHz    ns   ns        V/us          V/us          us           us           fF          fF        fF           
==========  =====  ===  ========  ============  ============  ===========  ===========  ==========  ========  =============
0           6.19   26   35        14.77         11.46         0.32         0.27         1.210       1.171     0.282        
4           2.79   57   77        7.96          6.45          0.26         0.34         0.915       0.863     0.282        
8           1.74   91   122       5.43          4.35          0.36         0.35         0.785       0.725     0.282        
10          1.46   109  144       4.68          3.71          0.42         0.56         0.743       0.679     0.282        
12          1.26   126  166       4.11          3.22          0.44         0.68         0.710       0.642     0.282        
14          1.11   143  189       3.67          2.84          0.39         0.81         0.682       0.612     0.282        
==========  =====  ===  ========  ============  ============  ===========  ===========  ==========  ========  =============

The rising edge (5 pF, 0.29 V at cap high) is the slower one at every load. It
keeps 3 V/us up to about 13 pF of bench capacitance (3.22 V/us at 12 pF, 2.84 at
14 pF), a time constant near 135 ns at ss_cold and 178 ns at ss, 85 C. The MIM
load is therefore eleven 1 pF ``cap_mim_m3_1`` units (``Cl1`` to ``Cl11`` in
``switches``, 22.21 um square like Cf and Cb, about 5500 um2), bottom plate on
``vout`` with 20 fF of bottom-plate parasitic each in the wire load
(``Cw_load_plate``). At ss_cold the units read about 12 % high, so the eleven
units and their parasitic load ``vout`` like about 12.6 pF of bench capacitance,
inside the 3 V/us range. The falling edge has at least 3.6 V/us over the whole
sweep, so the undegenerated pull-down (6/3 um, no resistor) is kept.

The time constant lies above the 110 to 140 ns window of the first plan at 85 C:
the window's upper end was to come from this sweep, and the slew sets it here.
Settling stays below 1 us at ss_cold.

The sweep above was taken with the test plates floating in normal conversion.
They are now held at vss, which adds 2 pF to the sense node and slows the 5 pF
edge, so the load was cut to ten units: 3.15 V/us and 0.62 us at ss_cold, and
noise 0.778 fF at ss, 85 C (``settling`` and ``noise`` benches, ``signoff sim``).
The sweep has not been repeated with the plates held. The reasons and the other
figures are in the design failures, notes 12 and 18.
