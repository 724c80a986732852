v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ota.sch                    complementary FVF class-AB OTA
----------------------------------------------------------------} -600 -1000 0 0 0.4 0.4 {}
T {Typed out by xschem/gen/ota_bias.py. Edit the generator, not this file.} -600 -915 0 0 0.25 0.25 {}
T {PMOS FVF input stage
------------------------------} -340 -880 0 0 0.3 0.3 {}
T {follower, weak inversion, gm/Id 18} -90 -710 0 0 0.2 0.2 {}
T {follower, weak inversion, gm/Id 18} -90 -510 0 0 0.2 0.2 {}
T {input, weak inversion, gm/Id 18} -90 -310 0 0 0.2 0.2 {}
T {input, weak inversion, gm/Id 18} -90 -110 0 0 0.2 0.2 {}
T {shunt, hvt so the follower keeps Vsd at ff_hot} -90 90 0 0 0.2 0.2 {}
T {shunt, hvt so the follower keeps Vsd at ff_hot} -90 290 0 0 0.2 0.2 {}
T {sink Itp, long for flicker and matching} -90 490 0 0 0.2 0.2 {}
T {sink Itp, long for flicker and matching} -90 690 0 0 0.2 0.2 {}
T {NMOS FVF intermediate stage
------------------------------} 300 -880 0 0 0.3 0.3 {}
T {diode, strong inversion, sets gm5/gm3 and Ya} 550 -710 0 0 0.2 0.2 {}
T {diode, strong inversion, sets gm5/gm3 and Ya} 550 -510 0 0 0.2 0.2 {}
T {follower, weak inversion, gm/Id 24} 550 -310 0 0 0.2 0.2 {}
T {follower, weak inversion, gm/Id 24} 550 -110 0 0 0.2 0.2 {}
T {shunt, wide for low Vdsat at Ya} 550 90 0 0 0.2 0.2 {}
T {shunt, wide for low Vdsat at Ya} 550 290 0 0 0.2 0.2 {}
T {source Itn, long for noise} 550 490 0 0 0.2 0.2 {}
T {source Itn, long for noise} 550 690 0 0 0.2 0.2 {}
T {summing branches
------------------------------} 940 -880 0 0 0.3 0.3 {}
T {matched to M20} 1190 -710 0 0 0.2 0.2 {}
T {matched to M19} 1190 -510 0 0 0.2 0.2 {}
T {1:1 mirror of M3} 1190 -310 0 0 0.2 0.2 {}
T {1:1 mirror of M4} 1190 -110 0 0 0.2 0.2 {}
T {summing load, L 2 for output resistance} 1190 90 0 0 0.2 0.2 {}
T {summing load, L 2 for output resistance} 1190 290 0 0 0.2 0.2 {}
T {push-pull output, K = 2
------------------------------} 1580 -880 0 0 0.3 0.3 {}
T {1:1 copy of P1} 1830 -710 0 0 0.2 0.2 {}
T {pull-down diode, narrow and long for ro} 1830 -510 0 0 0.2 0.2 {}
T {pull-up unit 1 of 2} 1830 -310 0 0 0.2 0.2 {}
T {pull-up unit 2 of 2} 1830 -110 0 0 0.2 0.2 {}
T {pull-down unit 1 of 2} 1830 90 0 0 0.2 0.2 {}
T {pull-down unit 2 of 2} 1830 290 0 0 0.2 0.2 {}
C {iopin.sym} -560 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -740 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -680 0 0 {name=p3 lab=inp}
C {ipin.sym} -560 -620 0 0 {name=p4 lab=inn}
C {opin.sym} -560 -560 0 0 {name=p5 lab=out}
C {ipin.sym} -560 -500 0 0 {name=p6 lab=nb}
C {ipin.sym} -560 -440 0 0 {name=p7 lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -700 0 0 {name=Ma W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -320 -700 0 0 {name=l1 lab=inp}
N -280 -730 -280 -760 {}
C {lab_pin.sym} -280 -760 0 1 {name=l2 lab=xa}
N -280 -670 -280 -640 {}
C {lab_pin.sym} -280 -640 0 1 {name=l3 lab=fa}
N -280 -700 -150 -700 {}
C {lab_pin.sym} -150 -700 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -500 0 0 {name=Mb W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -320 -500 0 0 {name=l5 lab=inn}
N -280 -530 -280 -560 {}
C {lab_pin.sym} -280 -560 0 1 {name=l6 lab=xb}
N -280 -470 -280 -440 {}
C {lab_pin.sym} -280 -440 0 1 {name=l7 lab=fb}
N -280 -500 -150 -500 {}
C {lab_pin.sym} -150 -500 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -300 0 0 {name=M1 W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l9 lab=inp}
N -280 -330 -280 -360 {}
C {lab_pin.sym} -280 -360 0 1 {name=l10 lab=xb}
N -280 -270 -280 -240 {}
C {lab_pin.sym} -280 -240 0 1 {name=l11 lab=g3}
N -280 -300 -150 -300 {}
C {lab_pin.sym} -150 -300 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -100 0 0 {name=M2 W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -320 -100 0 0 {name=l13 lab=inn}
N -280 -130 -280 -160 {}
C {lab_pin.sym} -280 -160 0 1 {name=l14 lab=xa}
N -280 -70 -280 -40 {}
C {lab_pin.sym} -280 -40 0 1 {name=l15 lab=g4}
N -280 -100 -150 -100 {}
C {lab_pin.sym} -150 -100 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 100 0 0 {name=Msa W=1 L=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -320 100 0 0 {name=l17 lab=fa}
N -280 70 -280 40 {}
C {lab_pin.sym} -280 40 0 1 {name=l18 lab=vdd}
N -280 130 -280 160 {}
C {lab_pin.sym} -280 160 0 1 {name=l19 lab=xa}
N -280 100 -150 100 {}
C {lab_pin.sym} -150 100 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 300 0 0 {name=Msb W=1 L=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -320 300 0 0 {name=l21 lab=fb}
N -280 270 -280 240 {}
C {lab_pin.sym} -280 240 0 1 {name=l22 lab=vdd}
N -280 330 -280 360 {}
C {lab_pin.sym} -280 360 0 1 {name=l23 lab=xb}
N -280 300 -150 300 {}
C {lab_pin.sym} -150 300 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 500 0 0 {name=Mka W=1 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 500 0 0 {name=l25 lab=nb}
N -280 470 -280 440 {}
C {lab_pin.sym} -280 440 0 1 {name=l26 lab=fa}
N -280 530 -280 560 {}
C {lab_pin.sym} -280 560 0 1 {name=l27 lab=vss}
N -280 500 -150 500 {}
C {lab_pin.sym} -150 500 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 700 0 0 {name=Mkb W=1 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 700 0 0 {name=l29 lab=nb}
N -280 670 -280 640 {}
C {lab_pin.sym} -280 640 0 1 {name=l30 lab=fb}
N -280 730 -280 760 {}
C {lab_pin.sym} -280 760 0 1 {name=l31 lab=vss}
N -280 700 -150 700 {}
C {lab_pin.sym} -150 700 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 -700 0 0 {name=M3 W=0.42 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -700 0 0 {name=l33 lab=g3}
N 360 -730 360 -760 {}
C {lab_pin.sym} 360 -760 0 1 {name=l34 lab=g3}
N 360 -670 360 -640 {}
C {lab_pin.sym} 360 -640 0 1 {name=l35 lab=vss}
N 360 -700 490 -700 {}
C {lab_pin.sym} 490 -700 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 -500 0 0 {name=M4 W=0.42 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -500 0 0 {name=l37 lab=g4}
N 360 -530 360 -560 {}
C {lab_pin.sym} 360 -560 0 1 {name=l38 lab=g4}
N 360 -470 360 -440 {}
C {lab_pin.sym} 360 -440 0 1 {name=l39 lab=vss}
N 360 -500 490 -500 {}
C {lab_pin.sym} 490 -500 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -300 0 0 {name=M19 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -300 0 0 {name=l41 lab=g3}
N 360 -330 360 -360 {}
C {lab_pin.sym} 360 -360 0 1 {name=l42 lab=ha}
N 360 -270 360 -240 {}
C {lab_pin.sym} 360 -240 0 1 {name=l43 lab=ya}
N 360 -300 490 -300 {}
C {lab_pin.sym} 490 -300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -100 0 0 {name=M20 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -100 0 0 {name=l45 lab=g4}
N 360 -130 360 -160 {}
C {lab_pin.sym} 360 -160 0 1 {name=l46 lab=hb}
N 360 -70 360 -40 {}
C {lab_pin.sym} 360 -40 0 1 {name=l47 lab=yb}
N 360 -100 490 -100 {}
C {lab_pin.sym} 490 -100 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 100 0 0 {name=Mta W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 100 0 0 {name=l49 lab=ha}
N 360 70 360 40 {}
C {lab_pin.sym} 360 40 0 1 {name=l50 lab=ya}
N 360 130 360 160 {}
C {lab_pin.sym} 360 160 0 1 {name=l51 lab=vss}
N 360 100 490 100 {}
C {lab_pin.sym} 490 100 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 300 0 0 {name=Mtb W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 300 0 0 {name=l53 lab=hb}
N 360 270 360 240 {}
C {lab_pin.sym} 360 240 0 1 {name=l54 lab=yb}
N 360 330 360 360 {}
C {lab_pin.sym} 360 360 0 1 {name=l55 lab=vss}
N 360 300 490 300 {}
C {lab_pin.sym} 490 300 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 500 0 0 {name=Mqa W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 500 0 0 {name=l57 lab=pb}
N 360 470 360 440 {}
C {lab_pin.sym} 360 440 0 1 {name=l58 lab=vdd}
N 360 530 360 560 {}
C {lab_pin.sym} 360 560 0 1 {name=l59 lab=ha}
N 360 500 490 500 {}
C {lab_pin.sym} 490 500 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 700 0 0 {name=Mqb W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 700 0 0 {name=l61 lab=pb}
N 360 670 360 640 {}
C {lab_pin.sym} 360 640 0 1 {name=l62 lab=vdd}
N 360 730 360 760 {}
C {lab_pin.sym} 360 760 0 1 {name=l63 lab=hb}
N 360 700 490 700 {}
C {lab_pin.sym} 490 700 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -700 0 0 {name=M5 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 -700 0 0 {name=l65 lab=g3}
N 1000 -730 1000 -760 {}
C {lab_pin.sym} 1000 -760 0 1 {name=l66 lab=s1}
N 1000 -670 1000 -640 {}
C {lab_pin.sym} 1000 -640 0 1 {name=l67 lab=yb}
N 1000 -700 1130 -700 {}
C {lab_pin.sym} 1130 -700 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -500 0 0 {name=M6 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 -500 0 0 {name=l69 lab=g4}
N 1000 -530 1000 -560 {}
C {lab_pin.sym} 1000 -560 0 1 {name=l70 lab=s2}
N 1000 -470 1000 -440 {}
C {lab_pin.sym} 1000 -440 0 1 {name=l71 lab=ya}
N 1000 -500 1130 -500 {}
C {lab_pin.sym} 1130 -500 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 -300 0 0 {name=M7 W=0.42 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -300 0 0 {name=l73 lab=g3}
N 1000 -330 1000 -360 {}
C {lab_pin.sym} 1000 -360 0 1 {name=l74 lab=s1}
N 1000 -270 1000 -240 {}
C {lab_pin.sym} 1000 -240 0 1 {name=l75 lab=vss}
N 1000 -300 1130 -300 {}
C {lab_pin.sym} 1130 -300 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 -100 0 0 {name=M8 W=0.42 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -100 0 0 {name=l77 lab=g4}
N 1000 -130 1000 -160 {}
C {lab_pin.sym} 1000 -160 0 1 {name=l78 lab=s2}
N 1000 -70 1000 -40 {}
C {lab_pin.sym} 1000 -40 0 1 {name=l79 lab=vss}
N 1000 -100 1130 -100 {}
C {lab_pin.sym} 1130 -100 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=P1 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 100 0 0 {name=l81 lab=s1}
N 1000 70 1000 40 {}
C {lab_pin.sym} 1000 40 0 1 {name=l82 lab=vdd}
N 1000 130 1000 160 {}
C {lab_pin.sym} 1000 160 0 1 {name=l83 lab=s1}
N 1000 100 1130 100 {}
C {lab_pin.sym} 1130 100 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 300 0 0 {name=P2 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 300 0 0 {name=l85 lab=s2}
N 1000 270 1000 240 {}
C {lab_pin.sym} 1000 240 0 1 {name=l86 lab=vdd}
N 1000 330 1000 360 {}
C {lab_pin.sym} 1000 360 0 1 {name=l87 lab=s2}
N 1000 300 1130 300 {}
C {lab_pin.sym} 1130 300 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -700 0 0 {name=Pm W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -700 0 0 {name=l89 lab=s1}
N 1640 -730 1640 -760 {}
C {lab_pin.sym} 1640 -760 0 1 {name=l90 lab=vdd}
N 1640 -670 1640 -640 {}
C {lab_pin.sym} 1640 -640 0 1 {name=l91 lab=nd}
N 1640 -700 1770 -700 {}
C {lab_pin.sym} 1770 -700 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -500 0 0 {name=Nd W=1.5 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -500 0 0 {name=l93 lab=nd}
N 1640 -530 1640 -560 {}
C {lab_pin.sym} 1640 -560 0 1 {name=l94 lab=nd}
N 1640 -470 1640 -440 {}
C {lab_pin.sym} 1640 -440 0 1 {name=l95 lab=vss}
N 1640 -500 1770 -500 {}
C {lab_pin.sym} 1770 -500 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -300 0 0 {name=Mu1 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -300 0 0 {name=l97 lab=s2}
N 1640 -330 1640 -360 {}
C {lab_pin.sym} 1640 -360 0 1 {name=l98 lab=vdd}
N 1640 -270 1640 -240 {}
C {lab_pin.sym} 1640 -240 0 1 {name=l99 lab=out}
N 1640 -300 1770 -300 {}
C {lab_pin.sym} 1770 -300 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -100 0 0 {name=Mu2 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -100 0 0 {name=l101 lab=s2}
N 1640 -130 1640 -160 {}
C {lab_pin.sym} 1640 -160 0 1 {name=l102 lab=vdd}
N 1640 -70 1640 -40 {}
C {lab_pin.sym} 1640 -40 0 1 {name=l103 lab=out}
N 1640 -100 1770 -100 {}
C {lab_pin.sym} 1770 -100 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1620 100 0 0 {name=Md1 W=1.5 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 100 0 0 {name=l105 lab=nd}
N 1640 70 1640 40 {}
C {lab_pin.sym} 1640 40 0 1 {name=l106 lab=out}
N 1640 130 1640 160 {}
C {lab_pin.sym} 1640 160 0 1 {name=l107 lab=vss}
N 1640 100 1770 100 {}
C {lab_pin.sym} 1770 100 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 300 0 0 {name=Md2 W=1.5 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 300 0 0 {name=l109 lab=nd}
N 1640 270 1640 240 {}
C {lab_pin.sym} 1640 240 0 1 {name=l110 lab=out}
N 1640 330 1640 360 {}
C {lab_pin.sym} 1640 360 0 1 {name=l111 lab=vss}
N 1640 300 1770 300 {}
C {lab_pin.sym} 1770 300 0 1 {name=l112 lab=vss}
