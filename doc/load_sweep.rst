.. ------------------------------------------------------------------------------
.. load_sweep.rst             settling, slew and noise against load at vout
.. ------------------------------------------------------------------------------

Load sweep at vout
==================

The closed-loop time constant is set by a load capacitance at ``vout``, not by
the OTA's current gain (DR-13, DR-16, DR-19). The sweep below was taken on commit
dbd8ab3 (Itp 1.2 uA, Itn 0.6 uA, the input well held in the transfer, the test plates
held at vss in normal conversion) by

    make load_sweep

which rebuilds the ``switches`` netlist without its MIM load
(``KHUCAP_LOAD_UNITS=0``), runs ``scripts/load_sweep.py`` at ss_cold with a bench
capacitor ``cxl`` at ``vout`` (``signoff sim ... --at cxl=...``, one run at a
time), writes ``build/load_sweep.rst`` and rebuilds the netlists. It took 468 s of
wall time. Slew and settling come from the ``settling`` bench at ss_cold (-20 C,
1.71 V, cap high) at the nominal reference: Cs = 1 pF is the falling edge, 5 pF
the rising edge. The -3 dB frequency of the noise gain (the loop crossover at
Cs = 5 pF) and tau = 1 / (2 pi f-3dB) come from the ``noise`` bench at ss,
-20 C. The noise columns and "tau 85 C" come from the same bench at ss, 85 C (the
noise row's condition). "Transfer" is the transfer-phase term and "Below 100 kHz"
its part below 100 kHz, which does not move with the load.

==========  =====  ===  ========  ============  ============  ===========  ===========  ==========  ========  =============
Added load  f-3dB  tau  tau 85 C  Slew 1p fall  Slew 5p rise  Settling 1p  Settling 5p  Noise 85 C  Transfer  Below 100 kHz
pF          MHz    ns   ns        V/us          V/us          us           us           fF          fF        fF           
==========  =====  ===  ========  ============  ============  ===========  ===========  ==========  ========  =============
0           4.37   36   43        12.24         9.90          1.18         0.81         1.454       1.415     0.348        
4           2.55   62   78        7.06          5.91          0.66         0.64         1.065       1.014     0.348        
8           1.57   101  128       4.94          4.19          0.52         0.55         0.905       0.844     0.347        
10          1.29   124  156       4.29          3.63          0.59         0.71         0.854       0.789     0.347        
12          1.09   147  184       3.79          3.19          0.53         0.77         0.814       0.745     0.347        
14          0.94   170  212       3.40          2.84          0.67         0.67         0.781       0.710     0.347        
==========  =====  ===  ========  ============  ============  ===========  ===========  ==========  ========  =============

The rising edge (5 pF, 0.29 V at cap high) is the slower one at every load. It
keeps 3 V/us up to about 13 pF of bench capacitance (3.19 V/us at 12 pF, 2.84 at
14 pF). The MIM load is ten 1 pF ``cap_mim_m3_1`` units (``Cl1`` to ``Cl10`` in
``switches``, 22.21 um square like Cf and Cb, about 4900 um2), bottom plate on
``vout`` with 20 fF of bottom-plate parasitic each in the wire load
(``Cw_load_plate``). At ss_cold the units read about 12% high, so with their
parasitic they load ``vout`` like about 11.4 pF of bench capacitance. With the
MIM load in place the CI run of commit dd706f1 gave 3.30 V/us and 0.77 us at
ss_cold, and 0.824 fF of noise at ss, 85 C, against 3.3 V/us, 0.75 us and
0.83 fF read between the 10 and 12 pF rows above. The falling edge has at least
3.4 V/us over the whole sweep.

At 0 pF the settling at Cs = 1 pF is 1.18 us. Every load from 4 pF up settles
within 0.8 us.
