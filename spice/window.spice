* ------------------------------------------------------------------------------
* window.spice               two-latch window comparator
* ------------------------------------------------------------------------------

.subckt window vdd vss vout vthh vthl strobe st_en cmp_hi cmp_lo pd

* power-down, held low by the strobe gate
xmp1 pd_n     pd     vdd   vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp2 pd_n     pd     vss   vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* strobe gate, NAND then inverter, PMOS at L 0.25 for leakage at ff_hot
xmg1 strobe_n strobe vdd    vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg2 strobe_n st_en  vdd    vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg7 strobe_n pd_n   vdd    vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg3 strobe_n strobe stack  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg4 stack    st_en  stack2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg8 stack2   pd_n   vss    vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg5 clk_g    strobe_n vdd  vdd sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg6 clk_g    strobe_n vss  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
cw1 clk_g vss 4f
cw2 pd_n  vss 2f

* comparators, cmp_hi = vout > vthh, cmp_lo = vout > vthl
xhi vdd vss vout vthh clk_g st_en cmp_hi strongarm
xlo vdd vss vout vthl clk_g st_en cmp_lo strongarm

.ends window
