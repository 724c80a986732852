v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
strongarm.sch              StrongARM latch with set-reset output
------------------------------------------------------------------------------} -1100 -560 0 0 0.4 0.4 {}

T {ports} -1100 -440 0 0 0.3 0.3 {}
C {iopin.sym} -1100 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1100 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -1100 -280 0 0 {name=p3 lab=inp}
C {ipin.sym} -1100 -240 0 0 {name=p4 lab=inn}
C {ipin.sym} -1100 -200 0 0 {name=p5 lab=clk}
C {ipin.sym} -1100 -160 0 0 {name=p6 lab=en}
C {opin.sym} -1000 -80 0 0 {name=p7 lab=q}

T {precharge} -820 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -300 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -330 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -820 -300 0 0 {name=l82 lab=clk}
C {lab_pin.sym} -780 -270 0 0 {name=l83 lab=drain_p}
C {lab_pin.sym} -780 -300 0 0 {name=l84 lab=vdd}
T {precharge, node reset in a few ns} -760 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -300 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -330 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} -620 -300 0 0 {name=l92 lab=clk}
C {lab_pin.sym} -580 -270 0 0 {name=l93 lab=set_n}
C {lab_pin.sym} -580 -300 0 0 {name=l94 lab=vdd}
T {precharge} -560 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l102 lab=clk}
C {lab_pin.sym} 20 -270 0 0 {name=l103 lab=reset_n}
C {lab_pin.sym} 20 -300 0 0 {name=l104 lab=vdd}
T {precharge} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l112 lab=clk}
C {lab_pin.sym} 220 -270 0 0 {name=l113 lab=drain_n}
C {lab_pin.sym} 220 -300 0 0 {name=l114 lab=vdd}
T {precharge} 240 -360 0 0 0.2 0.2 {}

T {regenerative latch} -420 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} -420 -300 0 0 {name=l52 lab=reset_n}
C {lab_pin.sym} -380 -270 0 0 {name=l53 lab=set_n}
C {lab_pin.sym} -380 -300 0 0 {name=l54 lab=vdd}
T {latch pmos, L 0.5 for matching} -360 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -330 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} -220 -300 0 0 {name=l62 lab=set_n}
C {lab_pin.sym} -180 -270 0 0 {name=l63 lab=reset_n}
C {lab_pin.sym} -180 -300 0 0 {name=l64 lab=vdd}
T {as M5} -160 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -100 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -130 0 0 {name=l31 lab=set_n}
C {lab_pin.sym} -420 -100 0 0 {name=l32 lab=reset_n}
C {lab_pin.sym} -380 -70 0 0 {name=l33 lab=drain_p}
C {lab_pin.sym} -380 -100 0 0 {name=l34 lab=vss}
T {latch nmos, L 0.5 for matching} -360 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l41 lab=reset_n}
C {lab_pin.sym} -220 -100 0 0 {name=l42 lab=set_n}
C {lab_pin.sym} -180 -70 0 0 {name=l43 lab=drain_n}
C {lab_pin.sym} -180 -100 0 0 {name=l44 lab=vss}
T {as M3} -160 -160 0 0 0.2 0.2 {}

T {input pair and tail} -420 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=M1 W=3 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 70 0 0 {name=l11 lab=drain_p}
C {lab_pin.sym} -420 100 0 0 {name=l12 lab=inp}
C {lab_pin.sym} -380 130 0 0 {name=l13 lab=tail}
C {lab_pin.sym} -380 100 0 0 {name=l14 lab=vss}
T {9 um2 for 1.6 mV sigma} -360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=M2 W=3 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 70 0 0 {name=l21 lab=drain_n}
C {lab_pin.sym} -220 100 0 0 {name=l22 lab=inn}
C {lab_pin.sym} -180 130 0 0 {name=l23 lab=tail}
C {lab_pin.sym} -180 100 0 0 {name=l24 lab=vss}
T {as M1} -160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=M22 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 270 0 0 {name=l221 lab=tail}
C {lab_pin.sym} -320 300 0 0 {name=l222 lab=vdd}
C {lab_pin.sym} -280 330 0 0 {name=l223 lab=tail_mid}
C {lab_pin.sym} -280 300 0 0 {name=l224 lab=vss}
T {current limit, slow tail keeps kickback low} -260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 460 0 0 {name=M23 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 430 0 0 {name=l231 lab=tail_mid}
C {lab_pin.sym} -320 460 0 0 {name=l232 lab=vdd}
C {lab_pin.sym} -280 490 0 0 {name=l233 lab=tail_low}
C {lab_pin.sym} -280 460 0 0 {name=l234 lab=vss}
T {as M22, W 0.5 since W 0.42 at L 20 fails at ss} -260 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 620 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 590 0 0 {name=l71 lab=tail_low}
C {lab_pin.sym} -320 620 0 0 {name=l72 lab=clk}
C {lab_pin.sym} -280 650 0 0 {name=l73 lab=vss}
C {lab_pin.sym} -280 620 0 0 {name=l74 lab=vss}
T {tail switch, small to limit clock feedthrough} -260 570 0 0 0.2 0.2 {}

T {output buffers} 480 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M12 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 480 -300 0 0 {name=l122 lab=set_n}
C {lab_pin.sym} 520 -270 0 0 {name=l123 lab=set}
C {lab_pin.sym} 520 -300 0 0 {name=l124 lab=vdd}
T {buffer, equal load on both sides in every state, L 0.25 for hot leakage} 540 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l141 lab=set}
C {lab_pin.sym} 480 -100 0 0 {name=l142 lab=set_n}
C {lab_pin.sym} 520 -70 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 520 -100 0 0 {name=l144 lab=vss}
T {buffer} 540 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M13 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 680 -300 0 0 {name=l132 lab=reset_n}
C {lab_pin.sym} 720 -270 0 0 {name=l133 lab=reset}
C {lab_pin.sym} 720 -300 0 0 {name=l134 lab=vdd}
T {as M12} 740 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l151 lab=reset}
C {lab_pin.sym} 680 -100 0 0 {name=l152 lab=reset_n}
C {lab_pin.sym} 720 -70 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 720 -100 0 0 {name=l154 lab=vss}
T {as M14} 740 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M24 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l242 lab=set}
C {lab_pin.sym} 920 -270 0 0 {name=l243 lab=set_b}
C {lab_pin.sym} 920 -300 0 0 {name=l244 lab=vdd}
T {logic, L 0.25 for hot leakage} 940 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M25 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l251 lab=set_b}
C {lab_pin.sym} 880 -100 0 0 {name=l252 lab=set}
C {lab_pin.sym} 920 -70 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 920 -100 0 0 {name=l254 lab=vss}
T {logic} 940 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M26 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 1080 -300 0 0 {name=l262 lab=reset}
C {lab_pin.sym} 1120 -270 0 0 {name=l263 lab=reset_b}
C {lab_pin.sym} 1120 -300 0 0 {name=l264 lab=vdd}
T {logic, L 0.25 for hot leakage} 1140 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M27 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l271 lab=reset_b}
C {lab_pin.sym} 1080 -100 0 0 {name=l272 lab=reset}
C {lab_pin.sym} 1120 -70 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 1120 -100 0 0 {name=l274 lab=vss}
T {logic} 1140 -150 0 0 0.2 0.2 {}

T {set-reset latch} 1300 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=M16 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1280 -300 0 0 {name=l162 lab=set_b}
C {lab_pin.sym} 1320 -270 0 0 {name=l163 lab=q}
C {lab_pin.sym} 1320 -300 0 0 {name=l164 lab=vdd}
T {logic, L 0.25 for hot leakage} 1340 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M17 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1480 -300 0 0 {name=l172 lab=q_n}
C {lab_pin.sym} 1520 -270 0 0 {name=l173 lab=q}
C {lab_pin.sym} 1520 -300 0 0 {name=l174 lab=vdd}
T {logic, L 0.25 for hot leakage} 1540 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l181 lab=q}
C {lab_pin.sym} 1380 -100 0 0 {name=l182 lab=set_b}
C {lab_pin.sym} 1420 -70 0 0 {name=l183 lab=stack_q}
C {lab_pin.sym} 1420 -100 0 0 {name=l184 lab=vss}
T {logic} 1440 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l191 lab=stack_q}
C {lab_pin.sym} 1380 100 0 0 {name=l192 lab=q_n}
C {lab_pin.sym} 1420 130 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=l194 lab=vss}
T {logic} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M20 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1680 -300 0 0 {name=l202 lab=reset_b}
C {lab_pin.sym} 1720 -270 0 0 {name=l203 lab=q_n}
C {lab_pin.sym} 1720 -300 0 0 {name=l204 lab=vdd}
T {logic, L 0.25 for hot leakage} 1740 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=M21 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1880 -300 0 0 {name=l212 lab=q}
C {lab_pin.sym} 1920 -270 0 0 {name=l213 lab=q_n}
C {lab_pin.sym} 1920 -300 0 0 {name=l214 lab=vdd}
T {logic, L 0.25 for hot leakage} 1940 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M28 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 2080 -300 0 0 {name=l282 lab=en}
C {lab_pin.sym} 2120 -270 0 0 {name=l283 lab=q_n}
C {lab_pin.sym} 2120 -300 0 0 {name=l284 lab=vdd}
T {holds q_n high, so q low, while en is low, L 0.25} 2140 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l291 lab=q_n}
C {lab_pin.sym} 1780 -100 0 0 {name=l292 lab=reset_b}
C {lab_pin.sym} 1820 -70 0 0 {name=l293 lab=stack_a}
C {lab_pin.sym} 1820 -100 0 0 {name=l294 lab=vss}
T {logic} 1840 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l301 lab=stack_a}
C {lab_pin.sym} 1780 100 0 0 {name=l302 lab=q}
C {lab_pin.sym} 1820 130 0 0 {name=l303 lab=stack_b}
C {lab_pin.sym} 1820 100 0 0 {name=l304 lab=vss}
T {logic} 1840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l311 lab=stack_b}
C {lab_pin.sym} 1780 300 0 0 {name=l312 lab=en}
C {lab_pin.sym} 1820 330 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l314 lab=vss}
T {logic} 1840 250 0 0 0.2 0.2 {}

T {wire load} 2500 -440 0 0 0.3 0.3 {}
C {capa.sym} 2500 -300 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2500 -330 0 0 {name=lw11 lab=set_n}
C {lab_pin.sym} 2500 -270 0 0 {name=lw12 lab=vss}
C {capa.sym} 2600 -300 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2600 -330 0 0 {name=lw21 lab=reset_n}
C {lab_pin.sym} 2600 -270 0 0 {name=lw22 lab=vss}
C {capa.sym} 2700 -300 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2700 -330 0 0 {name=lw31 lab=drain_p}
C {lab_pin.sym} 2700 -270 0 0 {name=lw32 lab=vss}
C {capa.sym} 2800 -300 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 -330 0 0 {name=lw41 lab=drain_n}
C {lab_pin.sym} 2800 -270 0 0 {name=lw42 lab=vss}
C {capa.sym} 2500 -100 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2500 -130 0 0 {name=lw51 lab=tail}
C {lab_pin.sym} 2500 -70 0 0 {name=lw52 lab=vss}
C {capa.sym} 2600 -100 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2600 -130 0 0 {name=lw61 lab=q}
C {lab_pin.sym} 2600 -70 0 0 {name=lw62 lab=vss}
C {capa.sym} 2700 -100 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2700 -130 0 0 {name=lw71 lab=q_n}
C {lab_pin.sym} 2700 -70 0 0 {name=lw72 lab=vss}
