v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
bias.sch                   gate lines from the reference current
----------------------------------------------------------------} -600 -1000 0 0 0.4 0.4 {}
T {Typed out by xschem/gen/ota_bias.py from xschem/gen/core_devices.txt. Edit those, not this file.} -600 -915 0 0 0.25 0.25 {}
T {reference mirror
------------------------------} -340 -880 0 0 0.3 0.3 {}
T {iref diode, as the OTA sink units, unit 1 of 2} -90 -710 0 0 0.2 0.2 {}
T {iref diode, as the OTA sink units, unit 2 of 2} -90 -510 0 0 0.2 0.2 {}
T {pb branch, sets Itn} -90 -310 0 0 0.2 0.2 {}
T {pb diode, as the OTA sources, Itn = Ipb} -90 -110 0 0 0.2 0.2 {}
T {iref diode degeneration, unit 1 of 6} -90 90 0 0 0.2 0.2 {}
T {iref diode degeneration, unit 2 of 6} -90 290 0 0 0.2 0.2 {}
T {iref diode degeneration, unit 3 of 6} -90 490 0 0 0.2 0.2 {}
T {iref diode degeneration, unit 4 of 6} -90 690 0 0 0.2 0.2 {}
T {iref diode degeneration, unit 5 of 6, parallel pair} -90 890 0 0 0.2 0.2 {}
T {iref diode degeneration, unit 6 of 6, parallel pair} -90 1090 0 0 0.2 0.2 {}
T {pb branch degeneration, Ipb = Itn = 0.6 iref, unit 1 of 7} -90 1290 0 0 0.2 0.2 {}
T {pb branch degeneration, Ipb = Itn = 0.6 iref, unit 2 of 7} -90 1490 0 0 0.2 0.2 {}
T {pb branch degeneration, Ipb = Itn = 0.6 iref, unit 3 of 7} -90 1690 0 0 0.2 0.2 {}
T {pb branch degeneration, Ipb = Itn = 0.6 iref, unit 4 of 7} -90 1890 0 0 0.2 0.2 {}
T {pb branch degeneration, Ipb = Itn = 0.6 iref, unit 5 of 7} -90 2090 0 0 0.2 0.2 {}
T {pb branch degeneration, Ipb = Itn = 0.6 iref, unit 6 of 7} -90 2290 0 0 0.2 0.2 {}
T {pb branch degeneration, Ipb = Itn = 0.6 iref, unit 7 of 7} -90 2490 0 0 0.2 0.2 {}
T {nb line from the iref diode, no DC current, filters its noise} -90 2690 0 0 0.2 0.2 {}
T {power-down
------------------------------} 300 -880 0 0 0.3 0.3 {}
T {pd_n for the OTA's pull-ups, light load} 550 -710 0 0 0.2 0.2 {}
T {pd_n for the OTA's pull-ups, L 0.25 for ff_hot leakage} 550 -510 0 0 0.2 0.2 {}
T {iref diode's gate to vss, sinks iref at a few mV if it is left on} 550 -310 0 0 0.2 0.2 {}
T {nb to vss, sinks off} 550 -110 0 0 0.2 0.2 {}
C {iopin.sym} -560 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -740 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -680 0 0 {name=p3 lab=iref}
C {opin.sym} -560 -620 0 0 {name=p4 lab=nb}
C {opin.sym} -560 -560 0 0 {name=p5 lab=pb}
C {ipin.sym} -560 -500 0 0 {name=p6 lab=pd}
C {opin.sym} -560 -440 0 0 {name=p7 lab=pd_n}
C {sky130_fd_pr/nfet_01v8.sym} -300 -700 0 0 {name=Mnb1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -700 0 0 {name=l1 lab=iref}
N -280 -730 -280 -760 {}
C {lab_pin.sym} -280 -760 0 1 {name=l2 lab=iref}
N -280 -670 -280 -640 {}
C {lab_pin.sym} -280 -640 0 1 {name=l3 lab=rnb}
N -280 -700 -150 -700 {}
C {lab_pin.sym} -150 -700 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -500 0 0 {name=Mnb2 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -500 0 0 {name=l5 lab=iref}
N -280 -530 -280 -560 {}
C {lab_pin.sym} -280 -560 0 1 {name=l6 lab=iref}
N -280 -470 -280 -440 {}
C {lab_pin.sym} -280 -440 0 1 {name=l7 lab=rnb}
N -280 -500 -150 -500 {}
C {lab_pin.sym} -150 -500 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=Mn1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l9 lab=iref}
N -280 -330 -280 -360 {}
C {lab_pin.sym} -280 -360 0 1 {name=l10 lab=pb}
N -280 -270 -280 -240 {}
C {lab_pin.sym} -280 -240 0 1 {name=l11 lab=rn}
N -280 -300 -150 -300 {}
C {lab_pin.sym} -150 -300 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=Mp1 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -100 0 0 {name=l13 lab=pb}
N -280 -130 -280 -160 {}
C {lab_pin.sym} -280 -160 0 1 {name=l14 lab=vdd}
N -280 -70 -280 -40 {}
C {lab_pin.sym} -280 -40 0 1 {name=l15 lab=pb}
N -280 -100 -150 -100 {}
C {lab_pin.sym} -150 -100 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} -300 100 0 0 {name=Rnb_1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N -300 70 -300 40 {}
C {lab_pin.sym} -300 40 0 1 {name=l17 lab=rnb}
N -300 130 -300 160 {}
C {lab_pin.sym} -300 160 0 1 {name=l18 lab=rnb_1}
C {lab_pin.sym} -320 100 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 300 0 0 {name=Rnb_2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N -300 270 -300 240 {}
C {lab_pin.sym} -300 240 0 1 {name=l20 lab=rnb_1}
N -300 330 -300 360 {}
C {lab_pin.sym} -300 360 0 1 {name=l21 lab=rnb_2}
C {lab_pin.sym} -320 300 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 500 0 0 {name=Rnb_3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N -300 470 -300 440 {}
C {lab_pin.sym} -300 440 0 1 {name=l23 lab=rnb_2}
N -300 530 -300 560 {}
C {lab_pin.sym} -300 560 0 1 {name=l24 lab=rnb_3}
C {lab_pin.sym} -320 500 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 700 0 0 {name=Rnb_4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N -300 670 -300 640 {}
C {lab_pin.sym} -300 640 0 1 {name=l26 lab=rnb_3}
N -300 730 -300 760 {}
C {lab_pin.sym} -300 760 0 1 {name=l27 lab=rnb_4}
C {lab_pin.sym} -320 700 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 900 0 0 {name=Rnb_5 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N -300 870 -300 840 {}
C {lab_pin.sym} -300 840 0 1 {name=l29 lab=rnb_4}
N -300 930 -300 960 {}
C {lab_pin.sym} -300 960 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -320 900 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 1100 0 0 {name=Rnb_6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N -300 1070 -300 1040 {}
C {lab_pin.sym} -300 1040 0 1 {name=l32 lab=rnb_4}
N -300 1130 -300 1160 {}
C {lab_pin.sym} -300 1160 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -320 1100 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 1300 0 0 {name=Rn_1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N -300 1270 -300 1240 {}
C {lab_pin.sym} -300 1240 0 1 {name=l35 lab=rn}
N -300 1330 -300 1360 {}
C {lab_pin.sym} -300 1360 0 1 {name=l36 lab=rn_1}
C {lab_pin.sym} -320 1300 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 1500 0 0 {name=Rn_2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N -300 1470 -300 1440 {}
C {lab_pin.sym} -300 1440 0 1 {name=l38 lab=rn_1}
N -300 1530 -300 1560 {}
C {lab_pin.sym} -300 1560 0 1 {name=l39 lab=rn_2}
C {lab_pin.sym} -320 1500 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 1700 0 0 {name=Rn_3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N -300 1670 -300 1640 {}
C {lab_pin.sym} -300 1640 0 1 {name=l41 lab=rn_2}
N -300 1730 -300 1760 {}
C {lab_pin.sym} -300 1760 0 1 {name=l42 lab=rn_3}
C {lab_pin.sym} -320 1700 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 1900 0 0 {name=Rn_4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N -300 1870 -300 1840 {}
C {lab_pin.sym} -300 1840 0 1 {name=l44 lab=rn_3}
N -300 1930 -300 1960 {}
C {lab_pin.sym} -300 1960 0 1 {name=l45 lab=rn_4}
C {lab_pin.sym} -320 1900 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 2100 0 0 {name=Rn_5 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N -300 2070 -300 2040 {}
C {lab_pin.sym} -300 2040 0 1 {name=l47 lab=rn_4}
N -300 2130 -300 2160 {}
C {lab_pin.sym} -300 2160 0 1 {name=l48 lab=rn_5}
C {lab_pin.sym} -320 2100 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 2300 0 0 {name=Rn_6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N -300 2270 -300 2240 {}
C {lab_pin.sym} -300 2240 0 1 {name=l50 lab=rn_5}
N -300 2330 -300 2360 {}
C {lab_pin.sym} -300 2360 0 1 {name=l51 lab=rn_6}
C {lab_pin.sym} -320 2300 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 2500 0 0 {name=Rn_7 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N -300 2470 -300 2440 {}
C {lab_pin.sym} -300 2440 0 1 {name=l53 lab=rn_6}
N -300 2530 -300 2560 {}
C {lab_pin.sym} -300 2560 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -320 2500 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 2700 0 0 {name=Rf W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N -300 2670 -300 2640 {}
C {lab_pin.sym} -300 2640 0 1 {name=l56 lab=iref}
N -300 2730 -300 2760 {}
C {lab_pin.sym} -300 2760 0 1 {name=l57 lab=nb}
C {lab_pin.sym} -320 2700 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 -700 0 0 {name=Mpdi_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -700 0 0 {name=l59 lab=pd}
N 360 -730 360 -760 {}
C {lab_pin.sym} 360 -760 0 1 {name=l60 lab=pd_n}
N 360 -670 360 -640 {}
C {lab_pin.sym} 360 -640 0 1 {name=l61 lab=vss}
N 360 -700 490 -700 {}
C {lab_pin.sym} 490 -700 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 -500 0 0 {name=Mpdi_p W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -500 0 0 {name=l63 lab=pd}
N 360 -530 360 -560 {}
C {lab_pin.sym} 360 -560 0 1 {name=l64 lab=vdd}
N 360 -470 360 -440 {}
C {lab_pin.sym} 360 -440 0 1 {name=l65 lab=pd_n}
N 360 -500 490 -500 {}
C {lab_pin.sym} 490 -500 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 -300 0 0 {name=Mpdr W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -300 0 0 {name=l67 lab=pd}
N 360 -330 360 -360 {}
C {lab_pin.sym} 360 -360 0 1 {name=l68 lab=iref}
N 360 -270 360 -240 {}
C {lab_pin.sym} 360 -240 0 1 {name=l69 lab=vss}
N 360 -300 490 -300 {}
C {lab_pin.sym} 490 -300 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 -100 0 0 {name=Mpdn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -100 0 0 {name=l71 lab=pd}
N 360 -130 360 -160 {}
C {lab_pin.sym} 360 -160 0 1 {name=l72 lab=nb}
N 360 -70 360 -40 {}
C {lab_pin.sym} 360 -40 0 1 {name=l73 lab=vss}
N 360 -100 490 -100 {}
C {lab_pin.sym} 490 -100 0 1 {name=l74 lab=vss}
