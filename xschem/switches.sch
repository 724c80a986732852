v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
switches.sch               switch network, plate decode and capacitors
------------------------------------------------------------------------------} -600 -900 0 0 0.3 0.3 {font=monospace}
T {Typed out by xschem/gen/switches.py. Edit the generator, not this file.} -600 -810 0 0 0.25 0.25 {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -620 0 0 {name=p3 lab=ph1}
C {ipin.sym} -600 -580 0 0 {name=p4 lab=ph1e}
C {ipin.sym} -600 -540 0 0 {name=p5 lab=ph2}
C {ipin.sym} -600 -500 0 0 {name=p6 lab=st_en}
C {ipin.sym} -600 -460 0 0 {name=p7 lab=st_up}
C {ipin.sym} -600 -420 0 0 {name=p8 lab=st_dn}
C {ipin.sym} -600 -380 0 0 {name=p9 lab=vcm}
C {ipin.sym} -600 -340 0 0 {name=p10 lab=vrst}
C {ipin.sym} -600 -300 0 0 {name=p11 lab=vexc}
C {opin.sym} -600 -260 0 0 {name=p12 lab=exc}
C {iopin.sym} -600 -220 0 0 {name=p13 lab=sns}
C {iopin.sym} -600 -180 0 0 {name=p14 lab=vout}
T {clock buffers and control inverters
----------------------------------------} 0 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mph1_inv1_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ph1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ph1_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 110 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=Mph1_inv1_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l5 lab=ph1_n}
C {lab_pin.sym} -20 140 0 0 {name=l6 lab=ph1}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=vss}
T {static logic, minimum} 110 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mph1_inv2_p W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ph1_n}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=ph1_buf}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
T {drives 32 um of reset gate, L 0.25 for ff_hot leakage} 510 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=Mph1_inv2_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l13 lab=ph1_buf}
C {lab_pin.sym} 380 140 0 0 {name=l14 lab=ph1_n}
C {lab_pin.sym} 420 170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 140 0 1 {name=l16 lab=vss}
T {drives 32 um of reset gate} 510 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mph1e_inv1_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=ph1e}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=ph1e_n}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 910 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=Mph1e_inv1_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 110 0 1 {name=l21 lab=ph1e_n}
C {lab_pin.sym} 780 140 0 0 {name=l22 lab=ph1e}
C {lab_pin.sym} 820 170 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 140 0 1 {name=l24 lab=vss}
T {static logic, minimum} 910 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mph1e_inv2_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=ph1e_n}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=ph1e_buf}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 1310 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 140 0 0 {name=Mph1e_inv2_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 110 0 1 {name=l29 lab=ph1e_buf}
C {lab_pin.sym} 1180 140 0 0 {name=l30 lab=ph1e_n}
C {lab_pin.sym} 1220 170 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 140 0 1 {name=l32 lab=vss}
T {static logic, minimum} 1310 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mst_en_inv_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=st_en}
C {lab_pin.sym} 1620 30 0 1 {name=l35 lab=st_en_n}
C {lab_pin.sym} 1620 0 0 1 {name=l36 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 1710 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 140 0 0 {name=Mst_en_inv_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 110 0 1 {name=l37 lab=st_en_n}
C {lab_pin.sym} 1580 140 0 0 {name=l38 lab=st_en}
C {lab_pin.sym} 1620 170 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1620 140 0 1 {name=l40 lab=vss}
T {static logic, minimum} 1710 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mst_up_inv_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l42 lab=st_up}
C {lab_pin.sym} 2020 30 0 1 {name=l43 lab=st_up_n}
C {lab_pin.sym} 2020 0 0 1 {name=l44 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 2110 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 140 0 0 {name=Mst_up_inv_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 110 0 1 {name=l45 lab=st_up_n}
C {lab_pin.sym} 1980 140 0 0 {name=l46 lab=st_up}
C {lab_pin.sym} 2020 170 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2020 140 0 1 {name=l48 lab=vss}
T {static logic, minimum} 2110 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=Mst_dn_inv_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l50 lab=st_dn}
C {lab_pin.sym} 2420 30 0 1 {name=l51 lab=st_dn_n}
C {lab_pin.sym} 2420 0 0 1 {name=l52 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 2510 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 140 0 0 {name=Mst_dn_inv_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 110 0 1 {name=l53 lab=st_dn_n}
C {lab_pin.sym} 2380 140 0 0 {name=l54 lab=st_dn}
C {lab_pin.sym} 2420 170 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2420 140 0 1 {name=l56 lab=vss}
T {static logic, minimum} 2510 120 0 0 0.25 0.25 {}
T {plate decode
----------------------------------------} 0 380 0 0 0.35 0.35 {}
T {exc_hi = ph1 & st_en_n} -40 420 0 0 0.25 0.25 {}
T {exc_lo = ph2 | ph1 & st_en} 760 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mexc_hi_nand_pa W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l58 lab=ph1}
C {lab_pin.sym} 20 530 0 1 {name=l59 lab=exc_hi_n}
C {lab_pin.sym} 20 500 0 1 {name=l60 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 110 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 500 0 0 {name=Mexc_hi_nand_pb W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 470 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 340 500 0 0 {name=l62 lab=st_en_n}
C {lab_pin.sym} 380 530 0 1 {name=l63 lab=exc_hi_n}
C {lab_pin.sym} 380 500 0 1 {name=l64 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 470 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=Mexc_hi_nand_na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l65 lab=exc_hi_n}
C {lab_pin.sym} -20 640 0 0 {name=l66 lab=ph1}
C {lab_pin.sym} 20 670 0 1 {name=l67 lab=exc_hi_n_stack}
C {lab_pin.sym} 20 640 0 1 {name=l68 lab=vss}
T {static logic, minimum} 110 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Mexc_hi_nand_nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l69 lab=exc_hi_n_stack}
C {lab_pin.sym} -20 780 0 0 {name=l70 lab=st_en_n}
C {lab_pin.sym} 20 810 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l72 lab=vss}
T {static logic, minimum} 110 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Mexc_hi_inv_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l74 lab=exc_hi_n}
C {lab_pin.sym} 20 1030 0 1 {name=l75 lab=exc_hi}
C {lab_pin.sym} 20 1000 0 1 {name=l76 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 110 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1140 0 0 {name=Mexc_hi_inv_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l77 lab=exc_hi}
C {lab_pin.sym} -20 1140 0 0 {name=l78 lab=exc_hi_n}
C {lab_pin.sym} 20 1170 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 1140 0 1 {name=l80 lab=vss}
T {static logic, minimum} 110 1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=Mexc_lo_aoi_pa W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 780 500 0 0 {name=l82 lab=ph2}
C {lab_pin.sym} 820 530 0 1 {name=l83 lab=exc_lo_n_pull}
C {lab_pin.sym} 820 500 0 1 {name=l84 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 910 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 640 0 0 {name=Mexc_lo_aoi_pb W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l85 lab=exc_lo_n_pull}
C {lab_pin.sym} 780 640 0 0 {name=l86 lab=ph1}
C {lab_pin.sym} 820 670 0 1 {name=l87 lab=exc_lo_n}
C {lab_pin.sym} 820 640 0 1 {name=l88 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 910 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 640 0 0 {name=Mexc_lo_aoi_pc W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 610 0 1 {name=l89 lab=exc_lo_n_pull}
C {lab_pin.sym} 1140 640 0 0 {name=l90 lab=st_en}
C {lab_pin.sym} 1180 670 0 1 {name=l91 lab=exc_lo_n}
C {lab_pin.sym} 1180 640 0 1 {name=l92 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 1270 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 780 0 0 {name=Mexc_lo_aoi_na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l93 lab=exc_lo_n}
C {lab_pin.sym} 780 780 0 0 {name=l94 lab=ph2}
C {lab_pin.sym} 820 810 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 820 780 0 1 {name=l96 lab=vss}
T {static logic, minimum} 910 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 780 0 0 {name=Mexc_lo_aoi_nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 750 0 1 {name=l97 lab=exc_lo_n}
C {lab_pin.sym} 1140 780 0 0 {name=l98 lab=ph1}
C {lab_pin.sym} 1180 810 0 1 {name=l99 lab=exc_lo_n_stack}
C {lab_pin.sym} 1180 780 0 1 {name=l100 lab=vss}
T {static logic, minimum} 1270 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 920 0 0 {name=Mexc_lo_aoi_nc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 890 0 1 {name=l101 lab=exc_lo_n_stack}
C {lab_pin.sym} 1140 920 0 0 {name=l102 lab=st_en}
C {lab_pin.sym} 1180 950 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1180 920 0 1 {name=l104 lab=vss}
T {static logic, minimum} 1270 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1140 0 0 {name=Mexc_lo_inv_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1110 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 780 1140 0 0 {name=l106 lab=exc_lo_n}
C {lab_pin.sym} 820 1170 0 1 {name=l107 lab=exc_lo}
C {lab_pin.sym} 820 1140 0 1 {name=l108 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 910 1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1280 0 0 {name=Mexc_lo_inv_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1250 0 1 {name=l109 lab=exc_lo}
C {lab_pin.sym} 780 1280 0 0 {name=l110 lab=exc_lo_n}
C {lab_pin.sym} 820 1310 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 820 1280 0 1 {name=l112 lab=vss}
T {static logic, minimum} 910 1260 0 0 0.25 0.25 {}
T {cb_hi = ph2 & st_en_n} 1660 420 0 0 0.25 0.25 {}
T {cb_lo = ph1 | ph2 & st_en} 2460 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 500 0 0 {name=Mcb_hi_nand_pa W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 470 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1680 500 0 0 {name=l114 lab=ph2}
C {lab_pin.sym} 1720 530 0 1 {name=l115 lab=cb_hi_n}
C {lab_pin.sym} 1720 500 0 1 {name=l116 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 1810 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2060 500 0 0 {name=Mcb_hi_nand_pb W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 470 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2040 500 0 0 {name=l118 lab=st_en_n}
C {lab_pin.sym} 2080 530 0 1 {name=l119 lab=cb_hi_n}
C {lab_pin.sym} 2080 500 0 1 {name=l120 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 2170 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 640 0 0 {name=Mcb_hi_nand_na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 610 0 1 {name=l121 lab=cb_hi_n}
C {lab_pin.sym} 1680 640 0 0 {name=l122 lab=ph2}
C {lab_pin.sym} 1720 670 0 1 {name=l123 lab=cb_hi_n_stack}
C {lab_pin.sym} 1720 640 0 1 {name=l124 lab=vss}
T {static logic, minimum} 1810 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 780 0 0 {name=Mcb_hi_nand_nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 750 0 1 {name=l125 lab=cb_hi_n_stack}
C {lab_pin.sym} 1680 780 0 0 {name=l126 lab=st_en_n}
C {lab_pin.sym} 1720 810 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1720 780 0 1 {name=l128 lab=vss}
T {static logic, minimum} 1810 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1000 0 0 {name=Mcb_hi_inv_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 970 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1680 1000 0 0 {name=l130 lab=cb_hi_n}
C {lab_pin.sym} 1720 1030 0 1 {name=l131 lab=cb_hi}
C {lab_pin.sym} 1720 1000 0 1 {name=l132 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 1810 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1140 0 0 {name=Mcb_hi_inv_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1110 0 1 {name=l133 lab=cb_hi}
C {lab_pin.sym} 1680 1140 0 0 {name=l134 lab=cb_hi_n}
C {lab_pin.sym} 1720 1170 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1720 1140 0 1 {name=l136 lab=vss}
T {static logic, minimum} 1810 1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 500 0 0 {name=Mcb_lo_aoi_pa W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 470 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2480 500 0 0 {name=l138 lab=ph1}
C {lab_pin.sym} 2520 530 0 1 {name=l139 lab=cb_lo_n_pull}
C {lab_pin.sym} 2520 500 0 1 {name=l140 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 2610 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 640 0 0 {name=Mcb_lo_aoi_pb W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 610 0 1 {name=l141 lab=cb_lo_n_pull}
C {lab_pin.sym} 2480 640 0 0 {name=l142 lab=ph2}
C {lab_pin.sym} 2520 670 0 1 {name=l143 lab=cb_lo_n}
C {lab_pin.sym} 2520 640 0 1 {name=l144 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 2610 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 640 0 0 {name=Mcb_lo_aoi_pc W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 610 0 1 {name=l145 lab=cb_lo_n_pull}
C {lab_pin.sym} 2840 640 0 0 {name=l146 lab=st_en}
C {lab_pin.sym} 2880 670 0 1 {name=l147 lab=cb_lo_n}
C {lab_pin.sym} 2880 640 0 1 {name=l148 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 2970 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 780 0 0 {name=Mcb_lo_aoi_na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 750 0 1 {name=l149 lab=cb_lo_n}
C {lab_pin.sym} 2480 780 0 0 {name=l150 lab=ph1}
C {lab_pin.sym} 2520 810 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2520 780 0 1 {name=l152 lab=vss}
T {static logic, minimum} 2610 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 780 0 0 {name=Mcb_lo_aoi_nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 750 0 1 {name=l153 lab=cb_lo_n}
C {lab_pin.sym} 2840 780 0 0 {name=l154 lab=ph2}
C {lab_pin.sym} 2880 810 0 1 {name=l155 lab=cb_lo_n_stack}
C {lab_pin.sym} 2880 780 0 1 {name=l156 lab=vss}
T {static logic, minimum} 2970 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 920 0 0 {name=Mcb_lo_aoi_nc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 890 0 1 {name=l157 lab=cb_lo_n_stack}
C {lab_pin.sym} 2840 920 0 0 {name=l158 lab=st_en}
C {lab_pin.sym} 2880 950 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2880 920 0 1 {name=l160 lab=vss}
T {static logic, minimum} 2970 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1140 0 0 {name=Mcb_lo_inv_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1110 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 2480 1140 0 0 {name=l162 lab=cb_lo_n}
C {lab_pin.sym} 2520 1170 0 1 {name=l163 lab=cb_lo}
C {lab_pin.sym} 2520 1140 0 1 {name=l164 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 2610 1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1280 0 0 {name=Mcb_lo_inv_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1250 0 1 {name=l165 lab=cb_lo}
C {lab_pin.sym} 2480 1280 0 0 {name=l166 lab=cb_lo_n}
C {lab_pin.sym} 2520 1310 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2520 1280 0 1 {name=l168 lab=vss}
T {static logic, minimum} 2610 1260 0 0 0.25 0.25 {}
T {ctp_hi = ph1 & st_up & st_en} 3360 420 0 0 0.25 0.25 {}
T {ctp_lo = st_en & (ph2 | ph1 & st_up_n)} 4160 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 500 0 0 {name=Mctp_hi_nand_pa W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 470 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 3380 500 0 0 {name=l170 lab=ph1}
C {lab_pin.sym} 3420 530 0 1 {name=l171 lab=ctp_hi_n}
C {lab_pin.sym} 3420 500 0 1 {name=l172 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 3510 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3760 500 0 0 {name=Mctp_hi_nand_pb W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 470 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 3740 500 0 0 {name=l174 lab=st_up}
C {lab_pin.sym} 3780 530 0 1 {name=l175 lab=ctp_hi_n}
C {lab_pin.sym} 3780 500 0 1 {name=l176 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 3870 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4120 500 0 0 {name=Mctp_hi_nand_pc W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 470 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 4100 500 0 0 {name=l178 lab=st_en}
C {lab_pin.sym} 4140 530 0 1 {name=l179 lab=ctp_hi_n}
C {lab_pin.sym} 4140 500 0 1 {name=l180 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 4230 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 640 0 0 {name=Mctp_hi_nand_na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 610 0 1 {name=l181 lab=ctp_hi_n}
C {lab_pin.sym} 3380 640 0 0 {name=l182 lab=ph1}
C {lab_pin.sym} 3420 670 0 1 {name=l183 lab=ctp_hi_n_stack1}
C {lab_pin.sym} 3420 640 0 1 {name=l184 lab=vss}
T {static logic, minimum} 3510 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 780 0 0 {name=Mctp_hi_nand_nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 750 0 1 {name=l185 lab=ctp_hi_n_stack1}
C {lab_pin.sym} 3380 780 0 0 {name=l186 lab=st_up}
C {lab_pin.sym} 3420 810 0 1 {name=l187 lab=ctp_hi_n_stack2}
C {lab_pin.sym} 3420 780 0 1 {name=l188 lab=vss}
T {static logic, minimum} 3510 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 920 0 0 {name=Mctp_hi_nand_nc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 890 0 1 {name=l189 lab=ctp_hi_n_stack2}
C {lab_pin.sym} 3380 920 0 0 {name=l190 lab=st_en}
C {lab_pin.sym} 3420 950 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 3420 920 0 1 {name=l192 lab=vss}
T {static logic, minimum} 3510 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1140 0 0 {name=Mctp_hi_inv_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1110 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 3380 1140 0 0 {name=l194 lab=ctp_hi_n}
C {lab_pin.sym} 3420 1170 0 1 {name=l195 lab=ctp_hi}
C {lab_pin.sym} 3420 1140 0 1 {name=l196 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 3510 1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1280 0 0 {name=Mctp_hi_inv_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1250 0 1 {name=l197 lab=ctp_hi}
C {lab_pin.sym} 3380 1280 0 0 {name=l198 lab=ctp_hi_n}
C {lab_pin.sym} 3420 1310 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 3420 1280 0 1 {name=l200 lab=vss}
T {static logic, minimum} 3510 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 500 0 0 {name=Mctp_lo_aoi_pa W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 470 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 4180 500 0 0 {name=l202 lab=ph2}
C {lab_pin.sym} 4220 530 0 1 {name=l203 lab=ctp_lo_any_n_pull}
C {lab_pin.sym} 4220 500 0 1 {name=l204 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 4310 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 640 0 0 {name=Mctp_lo_aoi_pb W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 610 0 1 {name=l205 lab=ctp_lo_any_n_pull}
C {lab_pin.sym} 4180 640 0 0 {name=l206 lab=ph1}
C {lab_pin.sym} 4220 670 0 1 {name=l207 lab=ctp_lo_any_n}
C {lab_pin.sym} 4220 640 0 1 {name=l208 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 4310 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4560 640 0 0 {name=Mctp_lo_aoi_pc W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 610 0 1 {name=l209 lab=ctp_lo_any_n_pull}
C {lab_pin.sym} 4540 640 0 0 {name=l210 lab=st_up_n}
C {lab_pin.sym} 4580 670 0 1 {name=l211 lab=ctp_lo_any_n}
C {lab_pin.sym} 4580 640 0 1 {name=l212 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 4670 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 780 0 0 {name=Mctp_lo_aoi_na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 750 0 1 {name=l213 lab=ctp_lo_any_n}
C {lab_pin.sym} 4180 780 0 0 {name=l214 lab=ph2}
C {lab_pin.sym} 4220 810 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 4220 780 0 1 {name=l216 lab=vss}
T {static logic, minimum} 4310 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4560 780 0 0 {name=Mctp_lo_aoi_nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 750 0 1 {name=l217 lab=ctp_lo_any_n}
C {lab_pin.sym} 4540 780 0 0 {name=l218 lab=ph1}
C {lab_pin.sym} 4580 810 0 1 {name=l219 lab=ctp_lo_any_n_stack}
C {lab_pin.sym} 4580 780 0 1 {name=l220 lab=vss}
T {static logic, minimum} 4670 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4560 920 0 0 {name=Mctp_lo_aoi_nc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 890 0 1 {name=l221 lab=ctp_lo_any_n_stack}
C {lab_pin.sym} 4540 920 0 0 {name=l222 lab=st_up_n}
C {lab_pin.sym} 4580 950 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 4580 920 0 1 {name=l224 lab=vss}
T {static logic, minimum} 4670 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1140 0 0 {name=Mctp_lo_nor_pa W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1110 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 4180 1140 0 0 {name=l226 lab=ctp_lo_any_n}
C {lab_pin.sym} 4220 1170 0 1 {name=l227 lab=ctp_lo_stack}
C {lab_pin.sym} 4220 1140 0 1 {name=l228 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 4310 1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1280 0 0 {name=Mctp_lo_nor_pb W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1250 0 1 {name=l229 lab=ctp_lo_stack}
C {lab_pin.sym} 4180 1280 0 0 {name=l230 lab=st_en_n}
C {lab_pin.sym} 4220 1310 0 1 {name=l231 lab=ctp_lo}
C {lab_pin.sym} 4220 1280 0 1 {name=l232 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 4310 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1420 0 0 {name=Mctp_lo_nor_na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1390 0 1 {name=l233 lab=ctp_lo}
C {lab_pin.sym} 4180 1420 0 0 {name=l234 lab=ctp_lo_any_n}
C {lab_pin.sym} 4220 1450 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 4220 1420 0 1 {name=l236 lab=vss}
T {static logic, minimum} 4310 1400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4560 1420 0 0 {name=Mctp_lo_nor_nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 1390 0 1 {name=l237 lab=ctp_lo}
C {lab_pin.sym} 4540 1420 0 0 {name=l238 lab=st_en_n}
C {lab_pin.sym} 4580 1450 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 4580 1420 0 1 {name=l240 lab=vss}
T {static logic, minimum} 4670 1400 0 0 0.25 0.25 {}
T {ctn_hi = ph2 & st_dn & st_en} 5060 420 0 0 0.25 0.25 {}
T {ctn_lo = st_en & (ph1 | ph2 & st_dn_n)} 5860 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 500 0 0 {name=Mctn_hi_nand_pa W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 470 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 5080 500 0 0 {name=l242 lab=ph2}
C {lab_pin.sym} 5120 530 0 1 {name=l243 lab=ctn_hi_n}
C {lab_pin.sym} 5120 500 0 1 {name=l244 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 5210 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5460 500 0 0 {name=Mctn_hi_nand_pb W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 470 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 5440 500 0 0 {name=l246 lab=st_dn}
C {lab_pin.sym} 5480 530 0 1 {name=l247 lab=ctn_hi_n}
C {lab_pin.sym} 5480 500 0 1 {name=l248 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 5570 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5820 500 0 0 {name=Mctn_hi_nand_pc W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5840 470 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 5800 500 0 0 {name=l250 lab=st_en}
C {lab_pin.sym} 5840 530 0 1 {name=l251 lab=ctn_hi_n}
C {lab_pin.sym} 5840 500 0 1 {name=l252 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 5930 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 640 0 0 {name=Mctn_hi_nand_na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 610 0 1 {name=l253 lab=ctn_hi_n}
C {lab_pin.sym} 5080 640 0 0 {name=l254 lab=ph2}
C {lab_pin.sym} 5120 670 0 1 {name=l255 lab=ctn_hi_n_stack1}
C {lab_pin.sym} 5120 640 0 1 {name=l256 lab=vss}
T {static logic, minimum} 5210 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 780 0 0 {name=Mctn_hi_nand_nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 750 0 1 {name=l257 lab=ctn_hi_n_stack1}
C {lab_pin.sym} 5080 780 0 0 {name=l258 lab=st_dn}
C {lab_pin.sym} 5120 810 0 1 {name=l259 lab=ctn_hi_n_stack2}
C {lab_pin.sym} 5120 780 0 1 {name=l260 lab=vss}
T {static logic, minimum} 5210 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 920 0 0 {name=Mctn_hi_nand_nc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 890 0 1 {name=l261 lab=ctn_hi_n_stack2}
C {lab_pin.sym} 5080 920 0 0 {name=l262 lab=st_en}
C {lab_pin.sym} 5120 950 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 5120 920 0 1 {name=l264 lab=vss}
T {static logic, minimum} 5210 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 1140 0 0 {name=Mctn_hi_inv_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 1110 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 5080 1140 0 0 {name=l266 lab=ctn_hi_n}
C {lab_pin.sym} 5120 1170 0 1 {name=l267 lab=ctn_hi}
C {lab_pin.sym} 5120 1140 0 1 {name=l268 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 5210 1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 1280 0 0 {name=Mctn_hi_inv_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 1250 0 1 {name=l269 lab=ctn_hi}
C {lab_pin.sym} 5080 1280 0 0 {name=l270 lab=ctn_hi_n}
C {lab_pin.sym} 5120 1310 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 5120 1280 0 1 {name=l272 lab=vss}
T {static logic, minimum} 5210 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5900 500 0 0 {name=Mctn_lo_aoi_pa W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 470 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 5880 500 0 0 {name=l274 lab=ph1}
C {lab_pin.sym} 5920 530 0 1 {name=l275 lab=ctn_lo_any_n_pull}
C {lab_pin.sym} 5920 500 0 1 {name=l276 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 6010 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5900 640 0 0 {name=Mctn_lo_aoi_pb W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 610 0 1 {name=l277 lab=ctn_lo_any_n_pull}
C {lab_pin.sym} 5880 640 0 0 {name=l278 lab=ph2}
C {lab_pin.sym} 5920 670 0 1 {name=l279 lab=ctn_lo_any_n}
C {lab_pin.sym} 5920 640 0 1 {name=l280 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 6010 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 6260 640 0 0 {name=Mctn_lo_aoi_pc W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6280 610 0 1 {name=l281 lab=ctn_lo_any_n_pull}
C {lab_pin.sym} 6240 640 0 0 {name=l282 lab=st_dn_n}
C {lab_pin.sym} 6280 670 0 1 {name=l283 lab=ctn_lo_any_n}
C {lab_pin.sym} 6280 640 0 1 {name=l284 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 6370 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5900 780 0 0 {name=Mctn_lo_aoi_na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 750 0 1 {name=l285 lab=ctn_lo_any_n}
C {lab_pin.sym} 5880 780 0 0 {name=l286 lab=ph1}
C {lab_pin.sym} 5920 810 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 5920 780 0 1 {name=l288 lab=vss}
T {static logic, minimum} 6010 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 6260 780 0 0 {name=Mctn_lo_aoi_nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6280 750 0 1 {name=l289 lab=ctn_lo_any_n}
C {lab_pin.sym} 6240 780 0 0 {name=l290 lab=ph2}
C {lab_pin.sym} 6280 810 0 1 {name=l291 lab=ctn_lo_any_n_stack}
C {lab_pin.sym} 6280 780 0 1 {name=l292 lab=vss}
T {static logic, minimum} 6370 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 6260 920 0 0 {name=Mctn_lo_aoi_nc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6280 890 0 1 {name=l293 lab=ctn_lo_any_n_stack}
C {lab_pin.sym} 6240 920 0 0 {name=l294 lab=st_dn_n}
C {lab_pin.sym} 6280 950 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 6280 920 0 1 {name=l296 lab=vss}
T {static logic, minimum} 6370 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5900 1140 0 0 {name=Mctn_lo_nor_pa W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 1110 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 5880 1140 0 0 {name=l298 lab=ctn_lo_any_n}
C {lab_pin.sym} 5920 1170 0 1 {name=l299 lab=ctn_lo_stack}
C {lab_pin.sym} 5920 1140 0 1 {name=l300 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 6010 1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5900 1280 0 0 {name=Mctn_lo_nor_pb W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 1250 0 1 {name=l301 lab=ctn_lo_stack}
C {lab_pin.sym} 5880 1280 0 0 {name=l302 lab=st_en_n}
C {lab_pin.sym} 5920 1310 0 1 {name=l303 lab=ctn_lo}
C {lab_pin.sym} 5920 1280 0 1 {name=l304 lab=vdd}
T {static logic, L 0.25 for ff_hot leakage} 6010 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5900 1420 0 0 {name=Mctn_lo_nor_na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 1390 0 1 {name=l305 lab=ctn_lo}
C {lab_pin.sym} 5880 1420 0 0 {name=l306 lab=ctn_lo_any_n}
C {lab_pin.sym} 5920 1450 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 5920 1420 0 1 {name=l308 lab=vss}
T {static logic, minimum} 6010 1400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 6260 1420 0 0 {name=Mctn_lo_nor_nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6280 1390 0 1 {name=l309 lab=ctn_lo}
C {lab_pin.sym} 6240 1420 0 0 {name=l310 lab=st_en_n}
C {lab_pin.sym} 6280 1450 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 6280 1420 0 1 {name=l312 lab=vss}
T {static logic, minimum} 6370 1400 0 0 0.25 0.25 {}
T {reset switches
----------------------------------------} 0 1480 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=Mrst_lvt W=30 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l313 lab=vout}
C {lab_pin.sym} -20 1600 0 0 {name=l314 lab=ph1_buf}
C {lab_pin.sym} 20 1630 0 1 {name=l315 lab=vrst}
C {lab_pin.sym} 20 1600 0 1 {name=l316 lab=vss}
T {Ron below 800 ohm at 0.9 V, ss_cold} 110 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=Mrst_n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l317 lab=vout}
C {lab_pin.sym} 380 1600 0 0 {name=l318 lab=ph1_buf}
C {lab_pin.sym} 420 1630 0 1 {name=l319 lab=vrst}
C {lab_pin.sym} 420 1600 0 1 {name=l320 lab=vss}
T {transmission gate, NMOS half, small} 510 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1600 0 0 {name=Mrst_p W=20 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l321 lab=vrst}
C {lab_pin.sym} 780 1600 0 0 {name=l322 lab=ph1_n}
C {lab_pin.sym} 820 1630 0 1 {name=l323 lab=vout}
C {lab_pin.sym} 820 1600 0 1 {name=l324 lab=vdd}
T {lvt, still on at 0.9 V, ss_cold} 910 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=Msense W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l325 lab=sns}
C {lab_pin.sym} 1180 1600 0 0 {name=l326 lab=ph1e_buf}
C {lab_pin.sym} 1220 1630 0 1 {name=l327 lab=vcm}
C {lab_pin.sym} 1220 1600 0 1 {name=l328 lab=vss}
T {small, low charge injection} 1310 1580 0 0 0.25 0.25 {}
T {plate switches
----------------------------------------} 0 1780 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1900 0 0 {name=Mexc_hi_n W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l329 lab=exc}
C {lab_pin.sym} -20 1900 0 0 {name=l330 lab=exc_hi}
C {lab_pin.sym} 20 1930 0 1 {name=l331 lab=vexc}
C {lab_pin.sym} 20 1900 0 1 {name=l332 lab=vss}
T {lvt for 0.8 V, plate RC below 10 ns} 110 1880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2040 0 0 {name=Mexc_hi_p W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l333 lab=vexc}
C {lab_pin.sym} -20 2040 0 0 {name=l334 lab=exc_hi_n}
C {lab_pin.sym} 20 2070 0 1 {name=l335 lab=exc}
C {lab_pin.sym} 20 2040 0 1 {name=l336 lab=vdd}
T {transmission gate, PMOS half} 110 2020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2180 0 0 {name=Mexc_lo W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2150 0 1 {name=l337 lab=exc}
C {lab_pin.sym} -20 2180 0 0 {name=l338 lab=exc_lo}
C {lab_pin.sym} 20 2210 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 20 2180 0 1 {name=l340 lab=vss}
T {to vss, plate RC below 10 ns} 110 2160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1900 0 0 {name=Mcb_hi_n W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 1 {name=l341 lab=cb}
C {lab_pin.sym} 1180 1900 0 0 {name=l342 lab=cb_hi}
C {lab_pin.sym} 1220 1930 0 1 {name=l343 lab=vexc}
C {lab_pin.sym} 1220 1900 0 1 {name=l344 lab=vss}
T {lvt for 0.8 V, plate RC below 10 ns} 1310 1880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2040 0 0 {name=Mcb_hi_p W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2010 0 1 {name=l345 lab=vexc}
C {lab_pin.sym} 1180 2040 0 0 {name=l346 lab=cb_hi_n}
C {lab_pin.sym} 1220 2070 0 1 {name=l347 lab=cb}
C {lab_pin.sym} 1220 2040 0 1 {name=l348 lab=vdd}
T {transmission gate, PMOS half} 1310 2020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2180 0 0 {name=Mcb_lo W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2150 0 1 {name=l349 lab=cb}
C {lab_pin.sym} 1180 2180 0 0 {name=l350 lab=cb_lo}
C {lab_pin.sym} 1220 2210 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 1220 2180 0 1 {name=l352 lab=vss}
T {to vss, plate RC below 10 ns} 1310 2160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1900 0 0 {name=Mctp_hi_n W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1870 0 1 {name=l353 lab=ctp}
C {lab_pin.sym} 2380 1900 0 0 {name=l354 lab=ctp_hi}
C {lab_pin.sym} 2420 1930 0 1 {name=l355 lab=vexc}
C {lab_pin.sym} 2420 1900 0 1 {name=l356 lab=vss}
T {lvt for 0.8 V, 1 pF plate} 2510 1880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 2040 0 0 {name=Mctp_hi_p W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 2010 0 1 {name=l357 lab=vexc}
C {lab_pin.sym} 2380 2040 0 0 {name=l358 lab=ctp_hi_n}
C {lab_pin.sym} 2420 2070 0 1 {name=l359 lab=ctp}
C {lab_pin.sym} 2420 2040 0 1 {name=l360 lab=vdd}
T {transmission gate, PMOS half} 2510 2020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2180 0 0 {name=Mctp_lo W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2150 0 1 {name=l361 lab=ctp}
C {lab_pin.sym} 2380 2180 0 0 {name=l362 lab=ctp_lo}
C {lab_pin.sym} 2420 2210 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 2420 2180 0 1 {name=l364 lab=vss}
T {to vss, 1 pF plate} 2510 2160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1900 0 0 {name=Mctn_hi_n W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 1870 0 1 {name=l365 lab=ctn}
C {lab_pin.sym} 3580 1900 0 0 {name=l366 lab=ctn_hi}
C {lab_pin.sym} 3620 1930 0 1 {name=l367 lab=vexc}
C {lab_pin.sym} 3620 1900 0 1 {name=l368 lab=vss}
T {lvt for 0.8 V, 1 pF plate} 3710 1880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 2040 0 0 {name=Mctn_hi_p W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 2010 0 1 {name=l369 lab=vexc}
C {lab_pin.sym} 3580 2040 0 0 {name=l370 lab=ctn_hi_n}
C {lab_pin.sym} 3620 2070 0 1 {name=l371 lab=ctn}
C {lab_pin.sym} 3620 2040 0 1 {name=l372 lab=vdd}
T {transmission gate, PMOS half} 3710 2020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2180 0 0 {name=Mctn_lo W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 2150 0 1 {name=l373 lab=ctn}
C {lab_pin.sym} 3580 2180 0 0 {name=l374 lab=ctn_lo}
C {lab_pin.sym} 3620 2210 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 3620 2180 0 1 {name=l376 lab=vss}
T {to vss, 1 pF plate} 3710 2160 0 0 0.25 0.25 {}
T {capacitors, 1 pF unit
----------------------------------------} 0 2280 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=Cf1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 1 {name=l377 lab=sns}
C {lab_pin.sym} 0 2430 0 1 {name=l378 lab=vout}
T {Cf unit} 80 2390 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2400 0 0 {name=Cf2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 2370 0 1 {name=l379 lab=sns}
C {lab_pin.sym} 300 2430 0 1 {name=l380 lab=vout}
T {Cf unit} 380 2390 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2400 0 0 {name=Cf3 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 2370 0 1 {name=l381 lab=sns}
C {lab_pin.sym} 600 2430 0 1 {name=l382 lab=vout}
T {Cf unit} 680 2390 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2400 0 0 {name=Cf4 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 2370 0 1 {name=l383 lab=sns}
C {lab_pin.sym} 900 2430 0 1 {name=l384 lab=vout}
T {Cf unit} 980 2390 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2400 0 0 {name=Cb1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 1 {name=l385 lab=sns}
C {lab_pin.sym} 1200 2430 0 1 {name=l386 lab=cb}
T {Cb unit} 1280 2390 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2400 0 0 {name=Cb2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 1 {name=l387 lab=sns}
C {lab_pin.sym} 1500 2430 0 1 {name=l388 lab=cb}
T {Cb unit} 1580 2390 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2400 0 0 {name=Cb3 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 2370 0 1 {name=l389 lab=sns}
C {lab_pin.sym} 1800 2430 0 1 {name=l390 lab=cb}
T {Cb unit} 1880 2390 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2400 0 0 {name=Ctp1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 1 {name=l391 lab=sns}
C {lab_pin.sym} 2100 2430 0 1 {name=l392 lab=ctp}
T {Ctp unit} 2180 2390 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2400 0 0 {name=Ctn1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 2370 0 1 {name=l393 lab=sns}
C {lab_pin.sym} 2400 2430 0 1 {name=l394 lab=ctn}
T {Ctn unit} 2480 2390 0 0 0.25 0.25 {}
T {wire loads
----------------------------------------} 0 2580 0 0 0.35 0.35 {}
C {capa.sym} 0 2700 0 0 {name=Cw_vout_plate m=1 value=80f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2670 0 1 {name=l395 lab=vout}
C {lab_pin.sym} 0 2730 0 1 {name=l396 lab=vss}
T {MIM bottom plate, wire load} 80 2690 0 0 0.25 0.25 {}
C {capa.sym} 400 2700 0 0 {name=Cw_cb_plate m=1 value=60f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 2670 0 1 {name=l397 lab=cb}
C {lab_pin.sym} 400 2730 0 1 {name=l398 lab=vss}
T {MIM bottom plate, wire load} 480 2690 0 0 0.25 0.25 {}
C {capa.sym} 800 2700 0 0 {name=Cw_ctp_plate m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 2670 0 1 {name=l399 lab=ctp}
C {lab_pin.sym} 800 2730 0 1 {name=l400 lab=vss}
T {MIM bottom plate, wire load} 880 2690 0 0 0.25 0.25 {}
C {capa.sym} 1200 2700 0 0 {name=Cw_ctn_plate m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 2670 0 1 {name=l401 lab=ctn}
C {lab_pin.sym} 1200 2730 0 1 {name=l402 lab=vss}
T {MIM bottom plate, wire load} 1280 2690 0 0 0.25 0.25 {}
C {capa.sym} 1600 2700 0 0 {name=Cw_sns m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 2670 0 1 {name=l403 lab=sns}
C {lab_pin.sym} 1600 2730 0 1 {name=l404 lab=vss}
T {wire load} 1680 2690 0 0 0.25 0.25 {}
C {capa.sym} 2000 2700 0 0 {name=Cw_vout m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 2670 0 1 {name=l405 lab=vout}
C {lab_pin.sym} 2000 2730 0 1 {name=l406 lab=vss}
T {wire load} 2080 2690 0 0 0.25 0.25 {}
C {capa.sym} 2400 2700 0 0 {name=Cw_exc m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 2670 0 1 {name=l407 lab=exc}
C {lab_pin.sym} 2400 2730 0 1 {name=l408 lab=vss}
T {wire load} 2480 2690 0 0 0.25 0.25 {}
C {capa.sym} 2800 2700 0 0 {name=Cw_cb m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 2670 0 1 {name=l409 lab=cb}
C {lab_pin.sym} 2800 2730 0 1 {name=l410 lab=vss}
T {wire load} 2880 2690 0 0 0.25 0.25 {}
C {capa.sym} 0 2860 0 0 {name=Cw_ctp m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2830 0 1 {name=l411 lab=ctp}
C {lab_pin.sym} 0 2890 0 1 {name=l412 lab=vss}
T {wire load} 80 2850 0 0 0.25 0.25 {}
C {capa.sym} 400 2860 0 0 {name=Cw_ctn m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 2830 0 1 {name=l413 lab=ctn}
C {lab_pin.sym} 400 2890 0 1 {name=l414 lab=vss}
T {wire load} 480 2850 0 0 0.25 0.25 {}
C {capa.sym} 800 2860 0 0 {name=Cw_ph1_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 2830 0 1 {name=l415 lab=ph1_n}
C {lab_pin.sym} 800 2890 0 1 {name=l416 lab=vss}
T {wire load} 880 2850 0 0 0.25 0.25 {}
C {capa.sym} 1200 2860 0 0 {name=Cw_ph1_buf m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 2830 0 1 {name=l417 lab=ph1_buf}
C {lab_pin.sym} 1200 2890 0 1 {name=l418 lab=vss}
T {wire load} 1280 2850 0 0 0.25 0.25 {}
C {capa.sym} 1600 2860 0 0 {name=Cw_ph1e_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 2830 0 1 {name=l419 lab=ph1e_n}
C {lab_pin.sym} 1600 2890 0 1 {name=l420 lab=vss}
T {wire load} 1680 2850 0 0 0.25 0.25 {}
C {capa.sym} 2000 2860 0 0 {name=Cw_ph1e_buf m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 2830 0 1 {name=l421 lab=ph1e_buf}
C {lab_pin.sym} 2000 2890 0 1 {name=l422 lab=vss}
T {wire load} 2080 2850 0 0 0.25 0.25 {}
C {capa.sym} 2400 2860 0 0 {name=Cw_st_en_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 2830 0 1 {name=l423 lab=st_en_n}
C {lab_pin.sym} 2400 2890 0 1 {name=l424 lab=vss}
T {wire load} 2480 2850 0 0 0.25 0.25 {}
C {capa.sym} 2800 2860 0 0 {name=Cw_st_up_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 2830 0 1 {name=l425 lab=st_up_n}
C {lab_pin.sym} 2800 2890 0 1 {name=l426 lab=vss}
T {wire load} 2880 2850 0 0 0.25 0.25 {}
C {capa.sym} 0 3020 0 0 {name=Cw_st_dn_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2990 0 1 {name=l427 lab=st_dn_n}
C {lab_pin.sym} 0 3050 0 1 {name=l428 lab=vss}
T {wire load} 80 3010 0 0 0.25 0.25 {}
C {capa.sym} 400 3020 0 0 {name=Cw_exc_hi_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 2990 0 1 {name=l429 lab=exc_hi_n}
C {lab_pin.sym} 400 3050 0 1 {name=l430 lab=vss}
T {wire load} 480 3010 0 0 0.25 0.25 {}
C {capa.sym} 800 3020 0 0 {name=Cw_exc_hi m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 2990 0 1 {name=l431 lab=exc_hi}
C {lab_pin.sym} 800 3050 0 1 {name=l432 lab=vss}
T {wire load} 880 3010 0 0 0.25 0.25 {}
C {capa.sym} 1200 3020 0 0 {name=Cw_exc_lo_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 2990 0 1 {name=l433 lab=exc_lo_n}
C {lab_pin.sym} 1200 3050 0 1 {name=l434 lab=vss}
T {wire load} 1280 3010 0 0 0.25 0.25 {}
C {capa.sym} 1600 3020 0 0 {name=Cw_exc_lo m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 2990 0 1 {name=l435 lab=exc_lo}
C {lab_pin.sym} 1600 3050 0 1 {name=l436 lab=vss}
T {wire load} 1680 3010 0 0 0.25 0.25 {}
C {capa.sym} 2000 3020 0 0 {name=Cw_cb_hi_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 2990 0 1 {name=l437 lab=cb_hi_n}
C {lab_pin.sym} 2000 3050 0 1 {name=l438 lab=vss}
T {wire load} 2080 3010 0 0 0.25 0.25 {}
C {capa.sym} 2400 3020 0 0 {name=Cw_cb_hi m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 2990 0 1 {name=l439 lab=cb_hi}
C {lab_pin.sym} 2400 3050 0 1 {name=l440 lab=vss}
T {wire load} 2480 3010 0 0 0.25 0.25 {}
C {capa.sym} 2800 3020 0 0 {name=Cw_cb_lo_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 2990 0 1 {name=l441 lab=cb_lo_n}
C {lab_pin.sym} 2800 3050 0 1 {name=l442 lab=vss}
T {wire load} 2880 3010 0 0 0.25 0.25 {}
C {capa.sym} 0 3180 0 0 {name=Cw_cb_lo m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 3150 0 1 {name=l443 lab=cb_lo}
C {lab_pin.sym} 0 3210 0 1 {name=l444 lab=vss}
T {wire load} 80 3170 0 0 0.25 0.25 {}
C {capa.sym} 400 3180 0 0 {name=Cw_ctp_hi_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 3150 0 1 {name=l445 lab=ctp_hi_n}
C {lab_pin.sym} 400 3210 0 1 {name=l446 lab=vss}
T {wire load} 480 3170 0 0 0.25 0.25 {}
C {capa.sym} 800 3180 0 0 {name=Cw_ctp_hi m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 3150 0 1 {name=l447 lab=ctp_hi}
C {lab_pin.sym} 800 3210 0 1 {name=l448 lab=vss}
T {wire load} 880 3170 0 0 0.25 0.25 {}
C {capa.sym} 1200 3180 0 0 {name=Cw_ctp_lo_any_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 3150 0 1 {name=l449 lab=ctp_lo_any_n}
C {lab_pin.sym} 1200 3210 0 1 {name=l450 lab=vss}
T {wire load} 1280 3170 0 0 0.25 0.25 {}
C {capa.sym} 1600 3180 0 0 {name=Cw_ctp_lo m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 3150 0 1 {name=l451 lab=ctp_lo}
C {lab_pin.sym} 1600 3210 0 1 {name=l452 lab=vss}
T {wire load} 1680 3170 0 0 0.25 0.25 {}
C {capa.sym} 2000 3180 0 0 {name=Cw_ctn_hi_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 3150 0 1 {name=l453 lab=ctn_hi_n}
C {lab_pin.sym} 2000 3210 0 1 {name=l454 lab=vss}
T {wire load} 2080 3170 0 0 0.25 0.25 {}
C {capa.sym} 2400 3180 0 0 {name=Cw_ctn_hi m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 3150 0 1 {name=l455 lab=ctn_hi}
C {lab_pin.sym} 2400 3210 0 1 {name=l456 lab=vss}
T {wire load} 2480 3170 0 0 0.25 0.25 {}
C {capa.sym} 2800 3180 0 0 {name=Cw_ctn_lo_any_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 3150 0 1 {name=l457 lab=ctn_lo_any_n}
C {lab_pin.sym} 2800 3210 0 1 {name=l458 lab=vss}
T {wire load} 2880 3170 0 0 0.25 0.25 {}
C {capa.sym} 0 3340 0 0 {name=Cw_ctn_lo m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 3310 0 1 {name=l459 lab=ctn_lo}
C {lab_pin.sym} 0 3370 0 1 {name=l460 lab=vss}
T {wire load} 80 3330 0 0 0.25 0.25 {}
