v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ota.sch                    complementary FVF class-AB OTA
----------------------------------------------------------------} -600 -1000 0 0 0.4 0.4 {}
T {Typed out by xschem/gen/ota_bias.py from xschem/gen/core_devices.txt. Edit those, not this file.} -600 -915 0 0 0.25 0.25 {}
T {PMOS FVF input stage
------------------------------} -340 -880 0 0 0.3 0.3 {}
T {follower, weak inversion, well on vw, refilled in reset} -90 -710 0 0 0.2 0.2 {}
T {follower, weak inversion, well on vw, refilled in reset} -90 -510 0 0 0.2 0.2 {}
T {input, weak inversion, well on vw, refilled in reset} -90 -310 0 0 0.2 0.2 {}
T {input, weak inversion, well on vw, refilled in reset} -90 -110 0 0 0.2 0.2 {}
T {shunt, hvt so the follower keeps Vsd at ff_hot} -90 90 0 0 0.2 0.2 {}
T {shunt, hvt so the follower keeps Vsd at ff_hot} -90 290 0 0 0.2 0.2 {}
T {input well filter
------------------------------} 300 -880 0 0 0.3 0.3 {}
T {well filter, gate on vss, L 10 for about 0.35 Mohm, unit 1 of 16} 550 -710 0 0 0.2 0.2 {}
T {well filter, gate on vss, L 10 for about 0.35 Mohm, unit 2 of 16} 550 -510 0 0 0.2 0.2 {}
T {well filter, gate on vss, L 10 for about 0.35 Mohm, unit 3 of 16} 550 -310 0 0 0.2 0.2 {}
T {well filter, gate on vss, L 10 for about 0.35 Mohm, unit 4 of 16} 550 -110 0 0 0.2 0.2 {}
T {well filter, gate on vss, L 10 for about 0.35 Mohm, unit 5 of 16} 550 90 0 0 0.2 0.2 {}
T {well filter, gate on vss, L 10 for about 0.35 Mohm, unit 6 of 16} 550 290 0 0 0.2 0.2 {}
T {well filter, gate on vss, L 10 for about 0.35 Mohm, unit 7 of 16} 550 490 0 0 0.2 0.2 {}
T {well filter, gate on vss, L 10 for about 0.35 Mohm, unit 8 of 16} 550 690 0 0 0.2 0.2 {}
T {well filter, gate on vss, L 10 for about 0.35 Mohm, unit 9 of 16} 550 890 0 0 0.2 0.2 {}
T {well filter, gate on vss, L 10 for about 0.35 Mohm, unit 10 of 16} 550 1090 0 0 0.2 0.2 {}
T {well filter, gate on vss, L 10 for about 0.35 Mohm, unit 11 of 16} 550 1290 0 0 0.2 0.2 {}
T {well filter, gate on vss, L 10 for about 0.35 Mohm, unit 12 of 16} 550 1490 0 0 0.2 0.2 {}
T {well filter, gate on vss, L 10 for about 0.35 Mohm, unit 13 of 16} 550 1690 0 0 0.2 0.2 {}
T {well filter, gate on vss, L 10 for about 0.35 Mohm, unit 14 of 16} 550 1890 0 0 0.2 0.2 {}
T {well filter, gate on vss, L 10 for about 0.35 Mohm, unit 15 of 16} 550 2090 0 0 0.2 0.2 {}
T {well filter, gate on vss, L 10 for about 0.35 Mohm, unit 16 of 16} 550 2290 0 0 0.2 0.2 {}
T {well hold capacitor, about 0.85 pF, unit 1 of 8} 550 2490 0 0 0.2 0.2 {}
T {well hold capacitor, about 0.85 pF, unit 2 of 8} 550 2690 0 0 0.2 0.2 {}
T {well hold capacitor, about 0.85 pF, unit 3 of 8} 550 2890 0 0 0.2 0.2 {}
T {well hold capacitor, about 0.85 pF, unit 4 of 8} 550 3090 0 0 0.2 0.2 {}
T {well hold capacitor, about 0.85 pF, unit 5 of 8} 550 3290 0 0 0.2 0.2 {}
T {well hold capacitor, about 0.85 pF, unit 6 of 8} 550 3490 0 0 0.2 0.2 {}
T {well hold capacitor, about 0.85 pF, unit 7 of 8} 550 3690 0 0 0.2 0.2 {}
T {well hold capacitor, about 0.85 pF, unit 8 of 8} 550 3890 0 0 0.2 0.2 {}
T {FVF sinks, Itp
------------------------------} 940 -880 0 0 0.3 0.3 {}
T {sink Itp, unit 1 of 3} 1190 -710 0 0 0.2 0.2 {}
T {sink Itp, unit 2 of 3} 1190 -510 0 0 0.2 0.2 {}
T {sink Itp, unit 3 of 3} 1190 -310 0 0 0.2 0.2 {}
T {sink Itp, unit 1 of 3} 1190 -110 0 0 0.2 0.2 {}
T {sink Itp, unit 2 of 3} 1190 90 0 0 0.2 0.2 {}
T {sink Itp, unit 3 of 3} 1190 290 0 0 0.2 0.2 {}
T {sink degeneration, Itp = 1.2 iref, unit 1 of 4} 1190 490 0 0 0.2 0.2 {}
T {sink degeneration, Itp = 1.2 iref, unit 2 of 4} 1190 690 0 0 0.2 0.2 {}
T {sink degeneration, Itp = 1.2 iref, unit 3 of 4} 1190 890 0 0 0.2 0.2 {}
T {sink degeneration, Itp = 1.2 iref, unit 4 of 4} 1190 1090 0 0 0.2 0.2 {}
T {sink degeneration, Itp = 1.2 iref, unit 1 of 4} 1190 1290 0 0 0.2 0.2 {}
T {sink degeneration, Itp = 1.2 iref, unit 2 of 4} 1190 1490 0 0 0.2 0.2 {}
T {sink degeneration, Itp = 1.2 iref, unit 3 of 4} 1190 1690 0 0 0.2 0.2 {}
T {sink degeneration, Itp = 1.2 iref, unit 4 of 4} 1190 1890 0 0 0.2 0.2 {}
T {NMOS FVF intermediate stage
------------------------------} 1580 -880 0 0 0.3 0.3 {}
T {diode, degenerated for noise} 1830 -710 0 0 0.2 0.2 {}
T {diode, degenerated for noise} 1830 -510 0 0 0.2 0.2 {}
T {follower, weak inversion} 1830 -310 0 0 0.2 0.2 {}
T {follower, weak inversion} 1830 -110 0 0 0.2 0.2 {}
T {shunt at ya, standard Vt for M19's Vds} 1830 90 0 0 0.2 0.2 {}
T {shunt at yb, standard Vt for M20's Vds} 1830 290 0 0 0.2 0.2 {}
T {source Itn, long for noise} 1830 490 0 0 0.2 0.2 {}
T {source Itn, long for noise} 1830 690 0 0 0.2 0.2 {}
T {M3 degeneration, unit 1 of 3} 1830 890 0 0 0.2 0.2 {}
T {M3 degeneration, unit 2 of 3} 1830 1090 0 0 0.2 0.2 {}
T {M3 degeneration, unit 3 of 3} 1830 1290 0 0 0.2 0.2 {}
T {M4 degeneration, unit 1 of 3} 1830 1490 0 0 0.2 0.2 {}
T {M4 degeneration, unit 2 of 3} 1830 1690 0 0 0.2 0.2 {}
T {M4 degeneration, unit 3 of 3} 1830 1890 0 0 0.2 0.2 {}
T {summing branches
------------------------------} 2220 -880 0 0 0.3 0.3 {}
T {matched to M20} 2470 -710 0 0 0.2 0.2 {}
T {matched to M19} 2470 -510 0 0 0.2 0.2 {}
T {1:1 mirror of M3} 2470 -310 0 0 0.2 0.2 {}
T {1:1 mirror of M4} 2470 -110 0 0 0.2 0.2 {}
T {summing diode, same size as its copy Pm} 2470 90 0 0 0.2 0.2 {}
T {summing diode, same size as its copy Mu1} 2470 290 0 0 0.2 0.2 {}
T {M7 degeneration, as M3, unit 1 of 3} 2470 490 0 0 0.2 0.2 {}
T {M7 degeneration, as M3, unit 2 of 3} 2470 690 0 0 0.2 0.2 {}
T {M7 degeneration, as M3, unit 3 of 3} 2470 890 0 0 0.2 0.2 {}
T {M8 degeneration, as M4, unit 1 of 3} 2470 1090 0 0 0.2 0.2 {}
T {M8 degeneration, as M4, unit 2 of 3} 2470 1290 0 0 0.2 0.2 {}
T {M8 degeneration, as M4, unit 3 of 3} 2470 1490 0 0 0.2 0.2 {}
T {push-pull output, K = 1
------------------------------} 2860 -880 0 0 0.3 0.3 {}
T {1:1 copy of P1} 3110 -710 0 0 0.2 0.2 {}
T {pull-down diode, not degenerated for the falling slew} 3110 -510 0 0 0.2 0.2 {}
T {pull-up, 1:1 copy of P2, L 3 for gain} 3110 -310 0 0 0.2 0.2 {}
T {pull-down, 1:1 copy of Nd, L 4 for gain} 3110 -110 0 0 0.2 0.2 {}
T {power-down
------------------------------} 3500 -880 0 0 0.3 0.3 {}
T {shunt header, opens the shunt loop in power-down, 1.2 kohm against Msa's 35 kohm 1/gm, L 0.25 for ff_hot leakage} 3750 -710 0 0 0.2 0.2 {}
T {shunt header, opens the shunt loop in power-down, 1.2 kohm against Msb's 35 kohm 1/gm, L 0.25 for ff_hot leakage} 3750 -510 0 0 0.2 0.2 {}
T {holds Pm off in power-down, small on the summing node, L 0.25 for ff_hot leakage} 3750 -310 0 0 0.2 0.2 {}
T {holds Mu1 off in power-down, so the vout pull-down meets no pull-up} 3750 -110 0 0 0.2 0.2 {}
C {iopin.sym} -560 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -740 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -680 0 0 {name=p3 lab=inp}
C {ipin.sym} -560 -620 0 0 {name=p4 lab=inn}
C {opin.sym} -560 -560 0 0 {name=p5 lab=out}
C {ipin.sym} -560 -500 0 0 {name=p6 lab=nb}
C {ipin.sym} -560 -440 0 0 {name=p7 lab=pb}
C {iopin.sym} -560 -380 0 0 {name=p8 lab=vw}
C {ipin.sym} -560 -320 0 0 {name=p9 lab=pd}
C {ipin.sym} -560 -260 0 0 {name=p10 lab=pd_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -700 0 0 {name=Ma W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -320 -700 0 0 {name=l1 lab=inp}
N -280 -730 -280 -760 {}
C {lab_pin.sym} -280 -760 0 1 {name=l2 lab=xa}
N -280 -670 -280 -640 {}
C {lab_pin.sym} -280 -640 0 1 {name=l3 lab=fa}
N -280 -700 -150 -700 {}
C {lab_pin.sym} -150 -700 0 1 {name=l4 lab=vw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -500 0 0 {name=Mb W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -320 -500 0 0 {name=l5 lab=inn}
N -280 -530 -280 -560 {}
C {lab_pin.sym} -280 -560 0 1 {name=l6 lab=xb}
N -280 -470 -280 -440 {}
C {lab_pin.sym} -280 -440 0 1 {name=l7 lab=fb}
N -280 -500 -150 -500 {}
C {lab_pin.sym} -150 -500 0 1 {name=l8 lab=vw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -300 0 0 {name=M1 W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l9 lab=inp}
N -280 -330 -280 -360 {}
C {lab_pin.sym} -280 -360 0 1 {name=l10 lab=xb}
N -280 -270 -280 -240 {}
C {lab_pin.sym} -280 -240 0 1 {name=l11 lab=g3}
N -280 -300 -150 -300 {}
C {lab_pin.sym} -150 -300 0 1 {name=l12 lab=vw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -100 0 0 {name=M2 W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -320 -100 0 0 {name=l13 lab=inn}
N -280 -130 -280 -160 {}
C {lab_pin.sym} -280 -160 0 1 {name=l14 lab=xa}
N -280 -70 -280 -40 {}
C {lab_pin.sym} -280 -40 0 1 {name=l15 lab=g4}
N -280 -100 -150 -100 {}
C {lab_pin.sym} -150 -100 0 1 {name=l16 lab=vw}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 100 0 0 {name=Msa W=4 L=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -320 100 0 0 {name=l17 lab=fa}
N -280 70 -280 40 {}
C {lab_pin.sym} -280 40 0 1 {name=l18 lab=sa}
N -280 130 -280 160 {}
C {lab_pin.sym} -280 160 0 1 {name=l19 lab=xa}
N -280 100 -150 100 {}
C {lab_pin.sym} -150 100 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 300 0 0 {name=Msb W=4 L=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -320 300 0 0 {name=l21 lab=fb}
N -280 270 -280 240 {}
C {lab_pin.sym} -280 240 0 1 {name=l22 lab=sb}
N -280 330 -280 360 {}
C {lab_pin.sym} -280 360 0 1 {name=l23 lab=xb}
N -280 300 -150 300 {}
C {lab_pin.sym} -150 300 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 -700 0 0 {name=Mwr1 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -700 0 0 {name=l25 lab=vss}
N 360 -730 360 -760 {}
C {lab_pin.sym} 360 -760 0 1 {name=l26 lab=vdd}
N 360 -670 360 -640 {}
C {lab_pin.sym} 360 -640 0 1 {name=l27 lab=vw_1}
N 360 -700 490 -700 {}
C {lab_pin.sym} 490 -700 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 -500 0 0 {name=Mwr2 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -500 0 0 {name=l29 lab=vss}
N 360 -530 360 -560 {}
C {lab_pin.sym} 360 -560 0 1 {name=l30 lab=vw_1}
N 360 -470 360 -440 {}
C {lab_pin.sym} 360 -440 0 1 {name=l31 lab=vw_2}
N 360 -500 490 -500 {}
C {lab_pin.sym} 490 -500 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 -300 0 0 {name=Mwr3 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -300 0 0 {name=l33 lab=vss}
N 360 -330 360 -360 {}
C {lab_pin.sym} 360 -360 0 1 {name=l34 lab=vw_2}
N 360 -270 360 -240 {}
C {lab_pin.sym} 360 -240 0 1 {name=l35 lab=vw_3}
N 360 -300 490 -300 {}
C {lab_pin.sym} 490 -300 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 -100 0 0 {name=Mwr4 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -100 0 0 {name=l37 lab=vss}
N 360 -130 360 -160 {}
C {lab_pin.sym} 360 -160 0 1 {name=l38 lab=vw_3}
N 360 -70 360 -40 {}
C {lab_pin.sym} 360 -40 0 1 {name=l39 lab=vw_4}
N 360 -100 490 -100 {}
C {lab_pin.sym} 490 -100 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 100 0 0 {name=Mwr5 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 100 0 0 {name=l41 lab=vss}
N 360 70 360 40 {}
C {lab_pin.sym} 360 40 0 1 {name=l42 lab=vw_4}
N 360 130 360 160 {}
C {lab_pin.sym} 360 160 0 1 {name=l43 lab=vw_5}
N 360 100 490 100 {}
C {lab_pin.sym} 490 100 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 300 0 0 {name=Mwr6 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 300 0 0 {name=l45 lab=vss}
N 360 270 360 240 {}
C {lab_pin.sym} 360 240 0 1 {name=l46 lab=vw_5}
N 360 330 360 360 {}
C {lab_pin.sym} 360 360 0 1 {name=l47 lab=vw_6}
N 360 300 490 300 {}
C {lab_pin.sym} 490 300 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 500 0 0 {name=Mwr7 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 500 0 0 {name=l49 lab=vss}
N 360 470 360 440 {}
C {lab_pin.sym} 360 440 0 1 {name=l50 lab=vw_6}
N 360 530 360 560 {}
C {lab_pin.sym} 360 560 0 1 {name=l51 lab=vw_7}
N 360 500 490 500 {}
C {lab_pin.sym} 490 500 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 700 0 0 {name=Mwr8 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 700 0 0 {name=l53 lab=vss}
N 360 670 360 640 {}
C {lab_pin.sym} 360 640 0 1 {name=l54 lab=vw_7}
N 360 730 360 760 {}
C {lab_pin.sym} 360 760 0 1 {name=l55 lab=vw_8}
N 360 700 490 700 {}
C {lab_pin.sym} 490 700 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 900 0 0 {name=Mwr9 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 900 0 0 {name=l57 lab=vss}
N 360 870 360 840 {}
C {lab_pin.sym} 360 840 0 1 {name=l58 lab=vw_8}
N 360 930 360 960 {}
C {lab_pin.sym} 360 960 0 1 {name=l59 lab=vw_9}
N 360 900 490 900 {}
C {lab_pin.sym} 490 900 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 1100 0 0 {name=Mwr10 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1100 0 0 {name=l61 lab=vss}
N 360 1070 360 1040 {}
C {lab_pin.sym} 360 1040 0 1 {name=l62 lab=vw_9}
N 360 1130 360 1160 {}
C {lab_pin.sym} 360 1160 0 1 {name=l63 lab=vw_10}
N 360 1100 490 1100 {}
C {lab_pin.sym} 490 1100 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 1300 0 0 {name=Mwr11 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1300 0 0 {name=l65 lab=vss}
N 360 1270 360 1240 {}
C {lab_pin.sym} 360 1240 0 1 {name=l66 lab=vw_10}
N 360 1330 360 1360 {}
C {lab_pin.sym} 360 1360 0 1 {name=l67 lab=vw_11}
N 360 1300 490 1300 {}
C {lab_pin.sym} 490 1300 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 1500 0 0 {name=Mwr12 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1500 0 0 {name=l69 lab=vss}
N 360 1470 360 1440 {}
C {lab_pin.sym} 360 1440 0 1 {name=l70 lab=vw_11}
N 360 1530 360 1560 {}
C {lab_pin.sym} 360 1560 0 1 {name=l71 lab=vw_12}
N 360 1500 490 1500 {}
C {lab_pin.sym} 490 1500 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 1700 0 0 {name=Mwr13 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1700 0 0 {name=l73 lab=vss}
N 360 1670 360 1640 {}
C {lab_pin.sym} 360 1640 0 1 {name=l74 lab=vw_12}
N 360 1730 360 1760 {}
C {lab_pin.sym} 360 1760 0 1 {name=l75 lab=vw_13}
N 360 1700 490 1700 {}
C {lab_pin.sym} 490 1700 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 1900 0 0 {name=Mwr14 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1900 0 0 {name=l77 lab=vss}
N 360 1870 360 1840 {}
C {lab_pin.sym} 360 1840 0 1 {name=l78 lab=vw_13}
N 360 1930 360 1960 {}
C {lab_pin.sym} 360 1960 0 1 {name=l79 lab=vw_14}
N 360 1900 490 1900 {}
C {lab_pin.sym} 490 1900 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 2100 0 0 {name=Mwr15 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2100 0 0 {name=l81 lab=vss}
N 360 2070 360 2040 {}
C {lab_pin.sym} 360 2040 0 1 {name=l82 lab=vw_14}
N 360 2130 360 2160 {}
C {lab_pin.sym} 360 2160 0 1 {name=l83 lab=vw_15}
N 360 2100 490 2100 {}
C {lab_pin.sym} 490 2100 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 2300 0 0 {name=Mwr16 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2300 0 0 {name=l85 lab=vss}
N 360 2270 360 2240 {}
C {lab_pin.sym} 360 2240 0 1 {name=l86 lab=vw_15}
N 360 2330 360 2360 {}
C {lab_pin.sym} 360 2360 0 1 {name=l87 lab=vw}
N 360 2300 490 2300 {}
C {lab_pin.sym} 490 2300 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 2500 0 0 {name=Mwc1 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2500 0 0 {name=l89 lab=vw}
N 360 2470 360 2440 {}
C {lab_pin.sym} 360 2440 0 1 {name=l90 lab=vss}
N 360 2530 360 2560 {}
C {lab_pin.sym} 360 2560 0 1 {name=l91 lab=vss}
N 360 2500 490 2500 {}
C {lab_pin.sym} 490 2500 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 2700 0 0 {name=Mwc2 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2700 0 0 {name=l93 lab=vw}
N 360 2670 360 2640 {}
C {lab_pin.sym} 360 2640 0 1 {name=l94 lab=vss}
N 360 2730 360 2760 {}
C {lab_pin.sym} 360 2760 0 1 {name=l95 lab=vss}
N 360 2700 490 2700 {}
C {lab_pin.sym} 490 2700 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 2900 0 0 {name=Mwc3 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2900 0 0 {name=l97 lab=vw}
N 360 2870 360 2840 {}
C {lab_pin.sym} 360 2840 0 1 {name=l98 lab=vss}
N 360 2930 360 2960 {}
C {lab_pin.sym} 360 2960 0 1 {name=l99 lab=vss}
N 360 2900 490 2900 {}
C {lab_pin.sym} 490 2900 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 3100 0 0 {name=Mwc4 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3100 0 0 {name=l101 lab=vw}
N 360 3070 360 3040 {}
C {lab_pin.sym} 360 3040 0 1 {name=l102 lab=vss}
N 360 3130 360 3160 {}
C {lab_pin.sym} 360 3160 0 1 {name=l103 lab=vss}
N 360 3100 490 3100 {}
C {lab_pin.sym} 490 3100 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 3300 0 0 {name=Mwc5 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3300 0 0 {name=l105 lab=vw}
N 360 3270 360 3240 {}
C {lab_pin.sym} 360 3240 0 1 {name=l106 lab=vss}
N 360 3330 360 3360 {}
C {lab_pin.sym} 360 3360 0 1 {name=l107 lab=vss}
N 360 3300 490 3300 {}
C {lab_pin.sym} 490 3300 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 3500 0 0 {name=Mwc6 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3500 0 0 {name=l109 lab=vw}
N 360 3470 360 3440 {}
C {lab_pin.sym} 360 3440 0 1 {name=l110 lab=vss}
N 360 3530 360 3560 {}
C {lab_pin.sym} 360 3560 0 1 {name=l111 lab=vss}
N 360 3500 490 3500 {}
C {lab_pin.sym} 490 3500 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 3700 0 0 {name=Mwc7 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3700 0 0 {name=l113 lab=vw}
N 360 3670 360 3640 {}
C {lab_pin.sym} 360 3640 0 1 {name=l114 lab=vss}
N 360 3730 360 3760 {}
C {lab_pin.sym} 360 3760 0 1 {name=l115 lab=vss}
N 360 3700 490 3700 {}
C {lab_pin.sym} 490 3700 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 3900 0 0 {name=Mwc8 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3900 0 0 {name=l117 lab=vw}
N 360 3870 360 3840 {}
C {lab_pin.sym} 360 3840 0 1 {name=l118 lab=vss}
N 360 3930 360 3960 {}
C {lab_pin.sym} 360 3960 0 1 {name=l119 lab=vss}
N 360 3900 490 3900 {}
C {lab_pin.sym} 490 3900 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 -700 0 0 {name=Mka1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -700 0 0 {name=l121 lab=nb}
N 1000 -730 1000 -760 {}
C {lab_pin.sym} 1000 -760 0 1 {name=l122 lab=fa}
N 1000 -670 1000 -640 {}
C {lab_pin.sym} 1000 -640 0 1 {name=l123 lab=ka}
N 1000 -700 1130 -700 {}
C {lab_pin.sym} 1130 -700 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 -500 0 0 {name=Mka2 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -500 0 0 {name=l125 lab=nb}
N 1000 -530 1000 -560 {}
C {lab_pin.sym} 1000 -560 0 1 {name=l126 lab=fa}
N 1000 -470 1000 -440 {}
C {lab_pin.sym} 1000 -440 0 1 {name=l127 lab=ka}
N 1000 -500 1130 -500 {}
C {lab_pin.sym} 1130 -500 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 -300 0 0 {name=Mka3 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -300 0 0 {name=l129 lab=nb}
N 1000 -330 1000 -360 {}
C {lab_pin.sym} 1000 -360 0 1 {name=l130 lab=fa}
N 1000 -270 1000 -240 {}
C {lab_pin.sym} 1000 -240 0 1 {name=l131 lab=ka}
N 1000 -300 1130 -300 {}
C {lab_pin.sym} 1130 -300 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 -100 0 0 {name=Mkb1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -100 0 0 {name=l133 lab=nb}
N 1000 -130 1000 -160 {}
C {lab_pin.sym} 1000 -160 0 1 {name=l134 lab=fb}
N 1000 -70 1000 -40 {}
C {lab_pin.sym} 1000 -40 0 1 {name=l135 lab=kb}
N 1000 -100 1130 -100 {}
C {lab_pin.sym} 1130 -100 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=Mkb2 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 100 0 0 {name=l137 lab=nb}
N 1000 70 1000 40 {}
C {lab_pin.sym} 1000 40 0 1 {name=l138 lab=fb}
N 1000 130 1000 160 {}
C {lab_pin.sym} 1000 160 0 1 {name=l139 lab=kb}
N 1000 100 1130 100 {}
C {lab_pin.sym} 1130 100 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 300 0 0 {name=Mkb3 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 300 0 0 {name=l141 lab=nb}
N 1000 270 1000 240 {}
C {lab_pin.sym} 1000 240 0 1 {name=l142 lab=fb}
N 1000 330 1000 360 {}
C {lab_pin.sym} 1000 360 0 1 {name=l143 lab=kb}
N 1000 300 1130 300 {}
C {lab_pin.sym} 1130 300 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 500 0 0 {name=Rka_1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 980 470 980 440 {}
C {lab_pin.sym} 980 440 0 1 {name=l145 lab=ka}
N 980 530 980 560 {}
C {lab_pin.sym} 980 560 0 1 {name=l146 lab=ka_1}
C {lab_pin.sym} 960 500 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 700 0 0 {name=Rka_2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 980 670 980 640 {}
C {lab_pin.sym} 980 640 0 1 {name=l148 lab=ka_1}
N 980 730 980 760 {}
C {lab_pin.sym} 980 760 0 1 {name=l149 lab=ka_2}
C {lab_pin.sym} 960 700 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 900 0 0 {name=Rka_3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 980 870 980 840 {}
C {lab_pin.sym} 980 840 0 1 {name=l151 lab=ka_2}
N 980 930 980 960 {}
C {lab_pin.sym} 980 960 0 1 {name=l152 lab=ka_3}
C {lab_pin.sym} 960 900 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 1100 0 0 {name=Rka_4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 980 1070 980 1040 {}
C {lab_pin.sym} 980 1040 0 1 {name=l154 lab=ka_3}
N 980 1130 980 1160 {}
C {lab_pin.sym} 980 1160 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 960 1100 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 1300 0 0 {name=Rkb_1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 980 1270 980 1240 {}
C {lab_pin.sym} 980 1240 0 1 {name=l157 lab=kb}
N 980 1330 980 1360 {}
C {lab_pin.sym} 980 1360 0 1 {name=l158 lab=kb_1}
C {lab_pin.sym} 960 1300 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 1500 0 0 {name=Rkb_2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 980 1470 980 1440 {}
C {lab_pin.sym} 980 1440 0 1 {name=l160 lab=kb_1}
N 980 1530 980 1560 {}
C {lab_pin.sym} 980 1560 0 1 {name=l161 lab=kb_2}
C {lab_pin.sym} 960 1500 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 1700 0 0 {name=Rkb_3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 980 1670 980 1640 {}
C {lab_pin.sym} 980 1640 0 1 {name=l163 lab=kb_2}
N 980 1730 980 1760 {}
C {lab_pin.sym} 980 1760 0 1 {name=l164 lab=kb_3}
C {lab_pin.sym} 960 1700 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 1900 0 0 {name=Rkb_4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 980 1870 980 1840 {}
C {lab_pin.sym} 980 1840 0 1 {name=l166 lab=kb_3}
N 980 1930 980 1960 {}
C {lab_pin.sym} 980 1960 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 960 1900 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -700 0 0 {name=M3 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -700 0 0 {name=l169 lab=g3}
N 1640 -730 1640 -760 {}
C {lab_pin.sym} 1640 -760 0 1 {name=l170 lab=g3}
N 1640 -670 1640 -640 {}
C {lab_pin.sym} 1640 -640 0 1 {name=l171 lab=r3}
N 1640 -700 1770 -700 {}
C {lab_pin.sym} 1770 -700 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -500 0 0 {name=M4 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -500 0 0 {name=l173 lab=g4}
N 1640 -530 1640 -560 {}
C {lab_pin.sym} 1640 -560 0 1 {name=l174 lab=g4}
N 1640 -470 1640 -440 {}
C {lab_pin.sym} 1640 -440 0 1 {name=l175 lab=r4}
N 1640 -500 1770 -500 {}
C {lab_pin.sym} 1770 -500 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 -300 0 0 {name=M19 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1600 -300 0 0 {name=l177 lab=g3}
N 1640 -330 1640 -360 {}
C {lab_pin.sym} 1640 -360 0 1 {name=l178 lab=ha}
N 1640 -270 1640 -240 {}
C {lab_pin.sym} 1640 -240 0 1 {name=l179 lab=ya}
N 1640 -300 1770 -300 {}
C {lab_pin.sym} 1770 -300 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 -100 0 0 {name=M20 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1600 -100 0 0 {name=l181 lab=g4}
N 1640 -130 1640 -160 {}
C {lab_pin.sym} 1640 -160 0 1 {name=l182 lab=hb}
N 1640 -70 1640 -40 {}
C {lab_pin.sym} 1640 -40 0 1 {name=l183 lab=yb}
N 1640 -100 1770 -100 {}
C {lab_pin.sym} 1770 -100 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 100 0 0 {name=Mta W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 100 0 0 {name=l185 lab=ha}
N 1640 70 1640 40 {}
C {lab_pin.sym} 1640 40 0 1 {name=l186 lab=ya}
N 1640 130 1640 160 {}
C {lab_pin.sym} 1640 160 0 1 {name=l187 lab=vss}
N 1640 100 1770 100 {}
C {lab_pin.sym} 1770 100 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 300 0 0 {name=Mtb W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 300 0 0 {name=l189 lab=hb}
N 1640 270 1640 240 {}
C {lab_pin.sym} 1640 240 0 1 {name=l190 lab=yb}
N 1640 330 1640 360 {}
C {lab_pin.sym} 1640 360 0 1 {name=l191 lab=vss}
N 1640 300 1770 300 {}
C {lab_pin.sym} 1770 300 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1620 500 0 0 {name=Mqa W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 500 0 0 {name=l193 lab=pb}
N 1640 470 1640 440 {}
C {lab_pin.sym} 1640 440 0 1 {name=l194 lab=vdd}
N 1640 530 1640 560 {}
C {lab_pin.sym} 1640 560 0 1 {name=l195 lab=ha}
N 1640 500 1770 500 {}
C {lab_pin.sym} 1770 500 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1620 700 0 0 {name=Mqb W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 700 0 0 {name=l197 lab=pb}
N 1640 670 1640 640 {}
C {lab_pin.sym} 1640 640 0 1 {name=l198 lab=vdd}
N 1640 730 1640 760 {}
C {lab_pin.sym} 1640 760 0 1 {name=l199 lab=hb}
N 1640 700 1770 700 {}
C {lab_pin.sym} 1770 700 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1620 900 0 0 {name=R3_1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 1620 870 1620 840 {}
C {lab_pin.sym} 1620 840 0 1 {name=l201 lab=r3}
N 1620 930 1620 960 {}
C {lab_pin.sym} 1620 960 0 1 {name=l202 lab=r3_1}
C {lab_pin.sym} 1600 900 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 1100 0 0 {name=R3_2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 1620 1070 1620 1040 {}
C {lab_pin.sym} 1620 1040 0 1 {name=l204 lab=r3_1}
N 1620 1130 1620 1160 {}
C {lab_pin.sym} 1620 1160 0 1 {name=l205 lab=r3_2}
C {lab_pin.sym} 1600 1100 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 1300 0 0 {name=R3_3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 1620 1270 1620 1240 {}
C {lab_pin.sym} 1620 1240 0 1 {name=l207 lab=r3_2}
N 1620 1330 1620 1360 {}
C {lab_pin.sym} 1620 1360 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 1600 1300 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 1500 0 0 {name=R4_1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 1620 1470 1620 1440 {}
C {lab_pin.sym} 1620 1440 0 1 {name=l210 lab=r4}
N 1620 1530 1620 1560 {}
C {lab_pin.sym} 1620 1560 0 1 {name=l211 lab=r4_1}
C {lab_pin.sym} 1600 1500 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 1700 0 0 {name=R4_2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 1620 1670 1620 1640 {}
C {lab_pin.sym} 1620 1640 0 1 {name=l213 lab=r4_1}
N 1620 1730 1620 1760 {}
C {lab_pin.sym} 1620 1760 0 1 {name=l214 lab=r4_2}
C {lab_pin.sym} 1600 1700 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 1900 0 0 {name=R4_3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 1620 1870 1620 1840 {}
C {lab_pin.sym} 1620 1840 0 1 {name=l216 lab=r4_2}
N 1620 1930 1620 1960 {}
C {lab_pin.sym} 1620 1960 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1600 1900 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2260 -700 0 0 {name=M5 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2240 -700 0 0 {name=l219 lab=g3}
N 2280 -730 2280 -760 {}
C {lab_pin.sym} 2280 -760 0 1 {name=l220 lab=s1}
N 2280 -670 2280 -640 {}
C {lab_pin.sym} 2280 -640 0 1 {name=l221 lab=yb}
N 2280 -700 2410 -700 {}
C {lab_pin.sym} 2410 -700 0 1 {name=l222 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2260 -500 0 0 {name=M6 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2240 -500 0 0 {name=l223 lab=g4}
N 2280 -530 2280 -560 {}
C {lab_pin.sym} 2280 -560 0 1 {name=l224 lab=s2}
N 2280 -470 2280 -440 {}
C {lab_pin.sym} 2280 -440 0 1 {name=l225 lab=ya}
N 2280 -500 2410 -500 {}
C {lab_pin.sym} 2410 -500 0 1 {name=l226 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -300 0 0 {name=M7 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 -300 0 0 {name=l227 lab=g3}
N 2280 -330 2280 -360 {}
C {lab_pin.sym} 2280 -360 0 1 {name=l228 lab=s1}
N 2280 -270 2280 -240 {}
C {lab_pin.sym} 2280 -240 0 1 {name=l229 lab=r7}
N 2280 -300 2410 -300 {}
C {lab_pin.sym} 2410 -300 0 1 {name=l230 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -100 0 0 {name=M8 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 -100 0 0 {name=l231 lab=g4}
N 2280 -130 2280 -160 {}
C {lab_pin.sym} 2280 -160 0 1 {name=l232 lab=s2}
N 2280 -70 2280 -40 {}
C {lab_pin.sym} 2280 -40 0 1 {name=l233 lab=r8}
N 2280 -100 2410 -100 {}
C {lab_pin.sym} 2410 -100 0 1 {name=l234 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2260 100 0 0 {name=P1 W=32 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 100 0 0 {name=l235 lab=s1}
N 2280 70 2280 40 {}
C {lab_pin.sym} 2280 40 0 1 {name=l236 lab=vdd}
N 2280 130 2280 160 {}
C {lab_pin.sym} 2280 160 0 1 {name=l237 lab=s1}
N 2280 100 2410 100 {}
C {lab_pin.sym} 2410 100 0 1 {name=l238 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2260 300 0 0 {name=P2 W=32 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 300 0 0 {name=l239 lab=s2}
N 2280 270 2280 240 {}
C {lab_pin.sym} 2280 240 0 1 {name=l240 lab=vdd}
N 2280 330 2280 360 {}
C {lab_pin.sym} 2280 360 0 1 {name=l241 lab=s2}
N 2280 300 2410 300 {}
C {lab_pin.sym} 2410 300 0 1 {name=l242 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2260 500 0 0 {name=R7_1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 2260 470 2260 440 {}
C {lab_pin.sym} 2260 440 0 1 {name=l243 lab=r7}
N 2260 530 2260 560 {}
C {lab_pin.sym} 2260 560 0 1 {name=l244 lab=r7_1}
C {lab_pin.sym} 2240 500 0 0 {name=l245 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2260 700 0 0 {name=R7_2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 2260 670 2260 640 {}
C {lab_pin.sym} 2260 640 0 1 {name=l246 lab=r7_1}
N 2260 730 2260 760 {}
C {lab_pin.sym} 2260 760 0 1 {name=l247 lab=r7_2}
C {lab_pin.sym} 2240 700 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2260 900 0 0 {name=R7_3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 2260 870 2260 840 {}
C {lab_pin.sym} 2260 840 0 1 {name=l249 lab=r7_2}
N 2260 930 2260 960 {}
C {lab_pin.sym} 2260 960 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 2240 900 0 0 {name=l251 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2260 1100 0 0 {name=R8_1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 2260 1070 2260 1040 {}
C {lab_pin.sym} 2260 1040 0 1 {name=l252 lab=r8}
N 2260 1130 2260 1160 {}
C {lab_pin.sym} 2260 1160 0 1 {name=l253 lab=r8_1}
C {lab_pin.sym} 2240 1100 0 0 {name=l254 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2260 1300 0 0 {name=R8_2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 2260 1270 2260 1240 {}
C {lab_pin.sym} 2260 1240 0 1 {name=l255 lab=r8_1}
N 2260 1330 2260 1360 {}
C {lab_pin.sym} 2260 1360 0 1 {name=l256 lab=r8_2}
C {lab_pin.sym} 2240 1300 0 0 {name=l257 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2260 1500 0 0 {name=R8_3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 2260 1470 2260 1440 {}
C {lab_pin.sym} 2260 1440 0 1 {name=l258 lab=r8_2}
N 2260 1530 2260 1560 {}
C {lab_pin.sym} 2260 1560 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 2240 1500 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -700 0 0 {name=Pm W=32 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 -700 0 0 {name=l261 lab=s1}
N 2920 -730 2920 -760 {}
C {lab_pin.sym} 2920 -760 0 1 {name=l262 lab=vdd}
N 2920 -670 2920 -640 {}
C {lab_pin.sym} 2920 -640 0 1 {name=l263 lab=nd}
N 2920 -700 3050 -700 {}
C {lab_pin.sym} 3050 -700 0 1 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -500 0 0 {name=Nd W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 -500 0 0 {name=l265 lab=nd}
N 2920 -530 2920 -560 {}
C {lab_pin.sym} 2920 -560 0 1 {name=l266 lab=nd}
N 2920 -470 2920 -440 {}
C {lab_pin.sym} 2920 -440 0 1 {name=l267 lab=vss}
N 2920 -500 3050 -500 {}
C {lab_pin.sym} 3050 -500 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -300 0 0 {name=Mu1 W=32 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 -300 0 0 {name=l269 lab=s2}
N 2920 -330 2920 -360 {}
C {lab_pin.sym} 2920 -360 0 1 {name=l270 lab=vdd}
N 2920 -270 2920 -240 {}
C {lab_pin.sym} 2920 -240 0 1 {name=l271 lab=out}
N 2920 -300 3050 -300 {}
C {lab_pin.sym} 3050 -300 0 1 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -100 0 0 {name=Md1 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 -100 0 0 {name=l273 lab=nd}
N 2920 -130 2920 -160 {}
C {lab_pin.sym} 2920 -160 0 1 {name=l274 lab=out}
N 2920 -70 2920 -40 {}
C {lab_pin.sym} 2920 -40 0 1 {name=l275 lab=vss}
N 2920 -100 3050 -100 {}
C {lab_pin.sym} 3050 -100 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3540 -700 0 0 {name=Mena W=4 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -700 0 0 {name=l277 lab=pd}
N 3560 -730 3560 -760 {}
C {lab_pin.sym} 3560 -760 0 1 {name=l278 lab=vdd}
N 3560 -670 3560 -640 {}
C {lab_pin.sym} 3560 -640 0 1 {name=l279 lab=sa}
N 3560 -700 3690 -700 {}
C {lab_pin.sym} 3690 -700 0 1 {name=l280 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3540 -500 0 0 {name=Menb W=4 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -500 0 0 {name=l281 lab=pd}
N 3560 -530 3560 -560 {}
C {lab_pin.sym} 3560 -560 0 1 {name=l282 lab=vdd}
N 3560 -470 3560 -440 {}
C {lab_pin.sym} 3560 -440 0 1 {name=l283 lab=sb}
N 3560 -500 3690 -500 {}
C {lab_pin.sym} 3690 -500 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3540 -300 0 0 {name=Mps1 W=0.42 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -300 0 0 {name=l285 lab=pd_n}
N 3560 -330 3560 -360 {}
C {lab_pin.sym} 3560 -360 0 1 {name=l286 lab=vdd}
N 3560 -270 3560 -240 {}
C {lab_pin.sym} 3560 -240 0 1 {name=l287 lab=s1}
N 3560 -300 3690 -300 {}
C {lab_pin.sym} 3690 -300 0 1 {name=l288 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3540 -100 0 0 {name=Mps2 W=0.42 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -100 0 0 {name=l289 lab=pd_n}
N 3560 -130 3560 -160 {}
C {lab_pin.sym} 3560 -160 0 1 {name=l290 lab=vdd}
N 3560 -70 3560 -40 {}
C {lab_pin.sym} 3560 -40 0 1 {name=l291 lab=s2}
N 3560 -100 3690 -100 {}
C {lab_pin.sym} 3690 -100 0 1 {name=l292 lab=vdd}
