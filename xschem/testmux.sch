v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
testmux.sch                analog test multiplexer to atest
------------------------------------------------------------------------------} -600 -900 0 0 0.3 0.3 {font=monospace}
T {Typed out by xschem/gen/testmux.py. Edit the generator, not this file.} -600 -810 0 0 0.25 0.25 {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -620 0 0 {name=p3 lab=vout}
C {ipin.sym} -600 -580 0 0 {name=p4 lab=sns}
C {ipin.sym} -600 -540 0 0 {name=p5 lab=nb}
C {ipin.sym} -600 -500 0 0 {name=p6 lab=pb}
C {ipin.sym} -600 -460 0 0 {name=p7 lab=vcm}
C {ipin.sym} -600 -420 0 0 {name=p8 lab=tsel0}
C {ipin.sym} -600 -380 0 0 {name=p9 lab=tsel1}
C {ipin.sym} -600 -340 0 0 {name=p10 lab=ten}
C {opin.sym} -600 -300 0 0 {name=p11 lab=atest}
C {ipin.sym} -600 -260 0 0 {name=p12 lab=pd}
T {select decoder
----------------------------------------} 0 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mtsel0_inv_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tsel0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tsel0_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 110 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=Mtsel0_inv_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l5 lab=tsel0_n}
C {lab_pin.sym} -20 140 0 0 {name=l6 lab=tsel0}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=vss}
T {static logic, minimum} 110 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mtsel1_inv_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=tsel1}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=tsel1_n}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 510 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=Mtsel1_inv_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l13 lab=tsel1_n}
C {lab_pin.sym} 380 140 0 0 {name=l14 lab=tsel1}
C {lab_pin.sym} 420 170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 140 0 1 {name=l16 lab=vss}
T {static logic, minimum} 510 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mpd_inv_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=pd_n}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 910 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=Mpd_inv_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 110 0 1 {name=l21 lab=pd_n}
C {lab_pin.sym} 780 140 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 820 170 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 140 0 1 {name=l24 lab=vss}
T {static logic, minimum} 910 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mten_nand_pa W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=ten}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=ten_n}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 1310 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=Mten_nand_pb W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l30 lab=pd_n}
C {lab_pin.sym} 1580 30 0 1 {name=l31 lab=ten_n}
C {lab_pin.sym} 1580 0 0 1 {name=l32 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 1670 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 140 0 0 {name=Mten_nand_na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 110 0 1 {name=l33 lab=ten_n}
C {lab_pin.sym} 1180 140 0 0 {name=l34 lab=ten}
C {lab_pin.sym} 1220 170 0 1 {name=l35 lab=ten_n_stack}
C {lab_pin.sym} 1220 140 0 1 {name=l36 lab=vss}
T {static logic, minimum} 1310 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 280 0 0 {name=Mten_nand_nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 250 0 1 {name=l37 lab=ten_n_stack}
C {lab_pin.sym} 1180 280 0 0 {name=l38 lab=pd_n}
C {lab_pin.sym} 1220 310 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 280 0 1 {name=l40 lab=vss}
T {static logic, minimum} 1310 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mten_inv_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l42 lab=ten_n}
C {lab_pin.sym} 2020 30 0 1 {name=l43 lab=ten_g}
C {lab_pin.sym} 2020 0 0 1 {name=l44 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 2110 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 140 0 0 {name=Mten_inv_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 110 0 1 {name=l45 lab=ten_g}
C {lab_pin.sym} 1980 140 0 0 {name=l46 lab=ten_n}
C {lab_pin.sym} 2020 170 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2020 140 0 1 {name=l48 lab=vss}
T {static logic, minimum} 2110 120 0 0 0.25 0.25 {}
T {code 0, vout} -40 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Msel_vout_nand_pa W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=ten_g}
C {lab_pin.sym} 20 530 0 1 {name=l51 lab=sel_vout_n}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 110 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 500 0 0 {name=Msel_vout_nand_pb W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 470 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 340 500 0 0 {name=l54 lab=tsel1_n}
C {lab_pin.sym} 380 530 0 1 {name=l55 lab=sel_vout_n}
C {lab_pin.sym} 380 500 0 1 {name=l56 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 470 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 500 0 0 {name=Msel_vout_nand_pc W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 470 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 700 500 0 0 {name=l58 lab=tsel0_n}
C {lab_pin.sym} 740 530 0 1 {name=l59 lab=sel_vout_n}
C {lab_pin.sym} 740 500 0 1 {name=l60 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 830 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=Msel_vout_nand_na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l61 lab=sel_vout_n}
C {lab_pin.sym} -20 640 0 0 {name=l62 lab=ten_g}
C {lab_pin.sym} 20 670 0 1 {name=l63 lab=sel_vout_n_stack1}
C {lab_pin.sym} 20 640 0 1 {name=l64 lab=vss}
T {static logic, minimum} 110 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Msel_vout_nand_nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l65 lab=sel_vout_n_stack1}
C {lab_pin.sym} -20 780 0 0 {name=l66 lab=tsel1_n}
C {lab_pin.sym} 20 810 0 1 {name=l67 lab=sel_vout_n_stack2}
C {lab_pin.sym} 20 780 0 1 {name=l68 lab=vss}
T {static logic, minimum} 110 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=Msel_vout_nand_nc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l69 lab=sel_vout_n_stack2}
C {lab_pin.sym} -20 920 0 0 {name=l70 lab=tsel0_n}
C {lab_pin.sym} 20 950 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 920 0 1 {name=l72 lab=vss}
T {static logic, minimum} 110 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1140 0 0 {name=Msel_vout_inv_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 1140 0 0 {name=l74 lab=sel_vout_n}
C {lab_pin.sym} 20 1170 0 1 {name=l75 lab=sel_vout}
C {lab_pin.sym} 20 1140 0 1 {name=l76 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 110 1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=Msel_vout_inv_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l77 lab=sel_vout}
C {lab_pin.sym} -20 1280 0 0 {name=l78 lab=sel_vout_n}
C {lab_pin.sym} 20 1310 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 1280 0 1 {name=l80 lab=vss}
T {static logic, minimum} 110 1260 0 0 0.25 0.25 {}
T {code 1, sns} 1260 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=Msel_sns_nand_pa W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1280 500 0 0 {name=l82 lab=ten_g}
C {lab_pin.sym} 1320 530 0 1 {name=l83 lab=sel_sns_n}
C {lab_pin.sym} 1320 500 0 1 {name=l84 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 1410 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 500 0 0 {name=Msel_sns_nand_pb W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 470 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1640 500 0 0 {name=l86 lab=tsel1_n}
C {lab_pin.sym} 1680 530 0 1 {name=l87 lab=sel_sns_n}
C {lab_pin.sym} 1680 500 0 1 {name=l88 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 1770 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 500 0 0 {name=Msel_sns_nand_pc W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 470 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2000 500 0 0 {name=l90 lab=tsel0}
C {lab_pin.sym} 2040 530 0 1 {name=l91 lab=sel_sns_n}
C {lab_pin.sym} 2040 500 0 1 {name=l92 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 2130 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 640 0 0 {name=Msel_sns_nand_na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 610 0 1 {name=l93 lab=sel_sns_n}
C {lab_pin.sym} 1280 640 0 0 {name=l94 lab=ten_g}
C {lab_pin.sym} 1320 670 0 1 {name=l95 lab=sel_sns_n_stack1}
C {lab_pin.sym} 1320 640 0 1 {name=l96 lab=vss}
T {static logic, minimum} 1410 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 780 0 0 {name=Msel_sns_nand_nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 750 0 1 {name=l97 lab=sel_sns_n_stack1}
C {lab_pin.sym} 1280 780 0 0 {name=l98 lab=tsel1_n}
C {lab_pin.sym} 1320 810 0 1 {name=l99 lab=sel_sns_n_stack2}
C {lab_pin.sym} 1320 780 0 1 {name=l100 lab=vss}
T {static logic, minimum} 1410 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 920 0 0 {name=Msel_sns_nand_nc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 890 0 1 {name=l101 lab=sel_sns_n_stack2}
C {lab_pin.sym} 1280 920 0 0 {name=l102 lab=tsel0}
C {lab_pin.sym} 1320 950 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1320 920 0 1 {name=l104 lab=vss}
T {static logic, minimum} 1410 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1140 0 0 {name=Msel_sns_inv_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1110 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1280 1140 0 0 {name=l106 lab=sel_sns_n}
C {lab_pin.sym} 1320 1170 0 1 {name=l107 lab=sel_sns}
C {lab_pin.sym} 1320 1140 0 1 {name=l108 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 1410 1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1280 0 0 {name=Msel_sns_inv_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1250 0 1 {name=l109 lab=sel_sns}
C {lab_pin.sym} 1280 1280 0 0 {name=l110 lab=sel_sns_n}
C {lab_pin.sym} 1320 1310 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1320 1280 0 1 {name=l112 lab=vss}
T {static logic, minimum} 1410 1260 0 0 0.25 0.25 {}
T {code 2, nb} 2560 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 500 0 0 {name=Msel_nb_nand_pa W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 470 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2580 500 0 0 {name=l114 lab=ten_g}
C {lab_pin.sym} 2620 530 0 1 {name=l115 lab=sel_nb_n}
C {lab_pin.sym} 2620 500 0 1 {name=l116 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 2710 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 500 0 0 {name=Msel_nb_nand_pb W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 470 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2940 500 0 0 {name=l118 lab=tsel1}
C {lab_pin.sym} 2980 530 0 1 {name=l119 lab=sel_nb_n}
C {lab_pin.sym} 2980 500 0 1 {name=l120 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 3070 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3320 500 0 0 {name=Msel_nb_nand_pc W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3340 470 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 3300 500 0 0 {name=l122 lab=tsel0_n}
C {lab_pin.sym} 3340 530 0 1 {name=l123 lab=sel_nb_n}
C {lab_pin.sym} 3340 500 0 1 {name=l124 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 3430 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 640 0 0 {name=Msel_nb_nand_na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 610 0 1 {name=l125 lab=sel_nb_n}
C {lab_pin.sym} 2580 640 0 0 {name=l126 lab=ten_g}
C {lab_pin.sym} 2620 670 0 1 {name=l127 lab=sel_nb_n_stack1}
C {lab_pin.sym} 2620 640 0 1 {name=l128 lab=vss}
T {static logic, minimum} 2710 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 780 0 0 {name=Msel_nb_nand_nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 750 0 1 {name=l129 lab=sel_nb_n_stack1}
C {lab_pin.sym} 2580 780 0 0 {name=l130 lab=tsel1}
C {lab_pin.sym} 2620 810 0 1 {name=l131 lab=sel_nb_n_stack2}
C {lab_pin.sym} 2620 780 0 1 {name=l132 lab=vss}
T {static logic, minimum} 2710 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 920 0 0 {name=Msel_nb_nand_nc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 890 0 1 {name=l133 lab=sel_nb_n_stack2}
C {lab_pin.sym} 2580 920 0 0 {name=l134 lab=tsel0_n}
C {lab_pin.sym} 2620 950 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2620 920 0 1 {name=l136 lab=vss}
T {static logic, minimum} 2710 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1140 0 0 {name=Msel_nb_inv_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1110 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2580 1140 0 0 {name=l138 lab=sel_nb_n}
C {lab_pin.sym} 2620 1170 0 1 {name=l139 lab=sel_nb}
C {lab_pin.sym} 2620 1140 0 1 {name=l140 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 2710 1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1280 0 0 {name=Msel_nb_inv_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1250 0 1 {name=l141 lab=sel_nb}
C {lab_pin.sym} 2580 1280 0 0 {name=l142 lab=sel_nb_n}
C {lab_pin.sym} 2620 1310 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2620 1280 0 1 {name=l144 lab=vss}
T {static logic, minimum} 2710 1260 0 0 0.25 0.25 {}
T {code 3, pb} 3860 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 500 0 0 {name=Msel_pb_nand_pa W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 470 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 3880 500 0 0 {name=l146 lab=ten_g}
C {lab_pin.sym} 3920 530 0 1 {name=l147 lab=sel_pb_n}
C {lab_pin.sym} 3920 500 0 1 {name=l148 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 4010 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4260 500 0 0 {name=Msel_pb_nand_pb W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4280 470 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 4240 500 0 0 {name=l150 lab=tsel1}
C {lab_pin.sym} 4280 530 0 1 {name=l151 lab=sel_pb_n}
C {lab_pin.sym} 4280 500 0 1 {name=l152 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 4370 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4620 500 0 0 {name=Msel_pb_nand_pc W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4640 470 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 4600 500 0 0 {name=l154 lab=tsel0}
C {lab_pin.sym} 4640 530 0 1 {name=l155 lab=sel_pb_n}
C {lab_pin.sym} 4640 500 0 1 {name=l156 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 4730 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 640 0 0 {name=Msel_pb_nand_na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 610 0 1 {name=l157 lab=sel_pb_n}
C {lab_pin.sym} 3880 640 0 0 {name=l158 lab=ten_g}
C {lab_pin.sym} 3920 670 0 1 {name=l159 lab=sel_pb_n_stack1}
C {lab_pin.sym} 3920 640 0 1 {name=l160 lab=vss}
T {static logic, minimum} 4010 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 780 0 0 {name=Msel_pb_nand_nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 750 0 1 {name=l161 lab=sel_pb_n_stack1}
C {lab_pin.sym} 3880 780 0 0 {name=l162 lab=tsel1}
C {lab_pin.sym} 3920 810 0 1 {name=l163 lab=sel_pb_n_stack2}
C {lab_pin.sym} 3920 780 0 1 {name=l164 lab=vss}
T {static logic, minimum} 4010 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 920 0 0 {name=Msel_pb_nand_nc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 890 0 1 {name=l165 lab=sel_pb_n_stack2}
C {lab_pin.sym} 3880 920 0 0 {name=l166 lab=tsel0}
C {lab_pin.sym} 3920 950 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3920 920 0 1 {name=l168 lab=vss}
T {static logic, minimum} 4010 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 1140 0 0 {name=Msel_pb_inv_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 1110 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 3880 1140 0 0 {name=l170 lab=sel_pb_n}
C {lab_pin.sym} 3920 1170 0 1 {name=l171 lab=sel_pb}
C {lab_pin.sym} 3920 1140 0 1 {name=l172 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 4010 1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1280 0 0 {name=Msel_pb_inv_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 1250 0 1 {name=l173 lab=sel_pb}
C {lab_pin.sym} 3880 1280 0 0 {name=l174 lab=sel_pb_n}
C {lab_pin.sym} 3920 1310 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 3920 1280 0 1 {name=l176 lab=vss}
T {static logic, minimum} 4010 1260 0 0 0.25 0.25 {}
T {channels
----------------------------------------} 0 1480 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=Mvout_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l177 lab=vout}
C {lab_pin.sym} -20 1600 0 0 {name=l178 lab=sel_vout}
C {lab_pin.sym} 20 1630 0 1 {name=l179 lab=atest}
C {lab_pin.sym} 20 1600 0 1 {name=l180 lab=vss}
T {lvt, on up to 1 V at ss_cold} 110 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1740 0 0 {name=Mvout_p W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1710 0 1 {name=l181 lab=vout}
C {lab_pin.sym} -20 1740 0 0 {name=l182 lab=sel_vout_n}
C {lab_pin.sym} 20 1770 0 1 {name=l183 lab=atest}
C {lab_pin.sym} 20 1740 0 1 {name=l184 lab=vdd}
T {lvt, on from 0.9 V at ss_cold} 110 1720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1600 0 0 {name=Mnb_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l185 lab=nb}
C {lab_pin.sym} 380 1600 0 0 {name=l186 lab=sel_nb}
C {lab_pin.sym} 420 1630 0 1 {name=l187 lab=atest}
C {lab_pin.sym} 420 1600 0 1 {name=l188 lab=vss}
T {lvt, on up to 1 V at ss_cold} 510 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1740 0 0 {name=Mnb_p W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1710 0 1 {name=l189 lab=nb}
C {lab_pin.sym} 380 1740 0 0 {name=l190 lab=sel_nb_n}
C {lab_pin.sym} 420 1770 0 1 {name=l191 lab=atest}
C {lab_pin.sym} 420 1740 0 1 {name=l192 lab=vdd}
T {lvt, on from 0.9 V at ss_cold} 510 1720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1600 0 0 {name=Mpb_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l193 lab=pb}
C {lab_pin.sym} 780 1600 0 0 {name=l194 lab=sel_pb}
C {lab_pin.sym} 820 1630 0 1 {name=l195 lab=atest}
C {lab_pin.sym} 820 1600 0 1 {name=l196 lab=vss}
T {lvt, on up to 1 V at ss_cold} 910 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1740 0 0 {name=Mpb_p W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1710 0 1 {name=l197 lab=pb}
C {lab_pin.sym} 780 1740 0 0 {name=l198 lab=sel_pb_n}
C {lab_pin.sym} 820 1770 0 1 {name=l199 lab=atest}
C {lab_pin.sym} 820 1740 0 1 {name=l200 lab=vdd}
T {lvt, on from 0.9 V at ss_cold} 910 1720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=Msns_in W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l201 lab=sns}
C {lab_pin.sym} 1180 1600 0 0 {name=l202 lab=sel_sns}
C {lab_pin.sym} 1220 1630 0 1 {name=l203 lab=sns_mid}
C {lab_pin.sym} 1220 1600 0 1 {name=l204 lab=vss}
T {minimum, Vds near 0 while off} 1310 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1740 0 0 {name=Msns_out W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1710 0 1 {name=l205 lab=sns_mid}
C {lab_pin.sym} 1180 1740 0 0 {name=l206 lab=sel_sns}
C {lab_pin.sym} 1220 1770 0 1 {name=l207 lab=atest}
C {lab_pin.sym} 1220 1740 0 1 {name=l208 lab=vss}
T {minimum, Ron 24 k pair at ss_cold} 1310 1720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1880 0 0 {name=Msns_shunt W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1850 0 1 {name=l209 lab=sns_mid}
C {lab_pin.sym} 1180 1880 0 0 {name=l210 lab=sel_sns_n}
C {lab_pin.sym} 1220 1910 0 1 {name=l211 lab=vcm}
C {lab_pin.sym} 1220 1880 0 1 {name=l212 lab=vss}
T {minimum, holds middle node} 1310 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=Mpull W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l213 lab=atest}
C {lab_pin.sym} 1580 1600 0 0 {name=l214 lab=ten_n}
C {lab_pin.sym} 1620 1630 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1620 1600 0 1 {name=l216 lab=vss}
T {pull-down, 20 pF tau near 25 ns} 1710 1580 0 0 0.25 0.25 {}
T {wire loads
----------------------------------------} 0 2080 0 0 0.35 0.35 {}
C {capa.sym} 0 2200 0 0 {name=Cw_atest m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2170 0 1 {name=l217 lab=atest}
C {lab_pin.sym} 0 2230 0 1 {name=l218 lab=vss}
T {wire load} 80 2190 0 0 0.25 0.25 {}
C {capa.sym} 400 2200 0 0 {name=Cw_sns_mid m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 2170 0 1 {name=l219 lab=sns_mid}
C {lab_pin.sym} 400 2230 0 1 {name=l220 lab=vss}
T {wire load} 480 2190 0 0 0.25 0.25 {}
C {capa.sym} 800 2200 0 0 {name=Cw_tsel0_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 2170 0 1 {name=l221 lab=tsel0_n}
C {lab_pin.sym} 800 2230 0 1 {name=l222 lab=vss}
T {wire load} 880 2190 0 0 0.25 0.25 {}
C {capa.sym} 1200 2200 0 0 {name=Cw_tsel1_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 2170 0 1 {name=l223 lab=tsel1_n}
C {lab_pin.sym} 1200 2230 0 1 {name=l224 lab=vss}
T {wire load} 1280 2190 0 0 0.25 0.25 {}
C {capa.sym} 1600 2200 0 0 {name=Cw_ten_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 2170 0 1 {name=l225 lab=ten_n}
C {lab_pin.sym} 1600 2230 0 1 {name=l226 lab=vss}
T {wire load} 1680 2190 0 0 0.25 0.25 {}
C {capa.sym} 2000 2200 0 0 {name=Cw_ten_g m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 2170 0 1 {name=l227 lab=ten_g}
C {lab_pin.sym} 2000 2230 0 1 {name=l228 lab=vss}
T {wire load} 2080 2190 0 0 0.25 0.25 {}
C {capa.sym} 2400 2200 0 0 {name=Cw_pd_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 2170 0 1 {name=l229 lab=pd_n}
C {lab_pin.sym} 2400 2230 0 1 {name=l230 lab=vss}
T {wire load} 2480 2190 0 0 0.25 0.25 {}
C {capa.sym} 0 2360 0 0 {name=Cw_sel_vout_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2330 0 1 {name=l231 lab=sel_vout_n}
C {lab_pin.sym} 0 2390 0 1 {name=l232 lab=vss}
T {wire load} 80 2350 0 0 0.25 0.25 {}
C {capa.sym} 400 2360 0 0 {name=Cw_sel_vout m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 2330 0 1 {name=l233 lab=sel_vout}
C {lab_pin.sym} 400 2390 0 1 {name=l234 lab=vss}
T {wire load} 480 2350 0 0 0.25 0.25 {}
C {capa.sym} 800 2360 0 0 {name=Cw_sel_sns_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 2330 0 1 {name=l235 lab=sel_sns_n}
C {lab_pin.sym} 800 2390 0 1 {name=l236 lab=vss}
T {wire load} 880 2350 0 0 0.25 0.25 {}
C {capa.sym} 1200 2360 0 0 {name=Cw_sel_sns m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 2330 0 1 {name=l237 lab=sel_sns}
C {lab_pin.sym} 1200 2390 0 1 {name=l238 lab=vss}
T {wire load} 1280 2350 0 0 0.25 0.25 {}
C {capa.sym} 1600 2360 0 0 {name=Cw_sel_nb_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 2330 0 1 {name=l239 lab=sel_nb_n}
C {lab_pin.sym} 1600 2390 0 1 {name=l240 lab=vss}
T {wire load} 1680 2350 0 0 0.25 0.25 {}
C {capa.sym} 2000 2360 0 0 {name=Cw_sel_nb m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 2330 0 1 {name=l241 lab=sel_nb}
C {lab_pin.sym} 2000 2390 0 1 {name=l242 lab=vss}
T {wire load} 2080 2350 0 0 0.25 0.25 {}
C {capa.sym} 2400 2360 0 0 {name=Cw_sel_pb_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 2330 0 1 {name=l243 lab=sel_pb_n}
C {lab_pin.sym} 2400 2390 0 1 {name=l244 lab=vss}
T {wire load} 2480 2350 0 0 0.25 0.25 {}
C {capa.sym} 0 2520 0 0 {name=Cw_sel_pb m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2490 0 1 {name=l245 lab=sel_pb}
C {lab_pin.sym} 0 2550 0 1 {name=l246 lab=vss}
T {wire load} 80 2510 0 0 0.25 0.25 {}
