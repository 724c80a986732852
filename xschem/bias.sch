v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
bias.sch                   gate lines from the reference current
----------------------------------------------------------------} -600 -1000 0 0 0.4 0.4 {}
T {Typed out by xschem/gen/ota_bias.py. Edit the generator, not this file.} -600 -915 0 0 0.25 0.25 {}
T {reference mirror
------------------------------} -340 -880 0 0 0.3 0.3 {}
T {pb diode, same size as the OTA sources} -90 -710 0 0 0.2 0.2 {}
T {copy of the OTA sources} -90 -510 0 0 0.2 0.2 {}
T {nb diode, same size as the OTA sinks} -90 -310 0 0 0.2 0.2 {}
T {reference unit 1 of 5, long for matching} -90 -110 0 0 0.2 0.2 {}
T {reference unit 2 of 5, long for matching} -90 90 0 0 0.2 0.2 {}
T {reference unit 3 of 5, long for matching} -90 290 0 0 0.2 0.2 {}
T {reference unit 4 of 5, long for matching} -90 490 0 0 0.2 0.2 {}
T {reference unit 5 of 5, long for matching} -90 690 0 0 0.2 0.2 {}
T {pb branch unit 1 of 3} -90 890 0 0 0.2 0.2 {}
T {pb branch unit 2 of 3} -90 1090 0 0 0.2 0.2 {}
T {pb branch unit 3 of 3} -90 1290 0 0 0.2 0.2 {}
C {iopin.sym} -560 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -740 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -680 0 0 {name=p3 lab=iref}
C {opin.sym} -560 -620 0 0 {name=p4 lab=nb}
C {opin.sym} -560 -560 0 0 {name=p5 lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} -300 -700 0 0 {name=Mp W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -700 0 0 {name=l1 lab=pb}
N -280 -730 -280 -760 {}
C {lab_pin.sym} -280 -760 0 1 {name=l2 lab=vdd}
N -280 -670 -280 -640 {}
C {lab_pin.sym} -280 -640 0 1 {name=l3 lab=pb}
N -280 -700 -150 -700 {}
C {lab_pin.sym} -150 -700 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -300 -500 0 0 {name=Mq W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -500 0 0 {name=l5 lab=pb}
N -280 -530 -280 -560 {}
C {lab_pin.sym} -280 -560 0 1 {name=l6 lab=vdd}
N -280 -470 -280 -440 {}
C {lab_pin.sym} -280 -440 0 1 {name=l7 lab=nb}
N -280 -500 -150 -500 {}
C {lab_pin.sym} -150 -500 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=Mnb W=1 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l9 lab=nb}
N -280 -330 -280 -360 {}
C {lab_pin.sym} -280 -360 0 1 {name=l10 lab=nb}
N -280 -270 -280 -240 {}
C {lab_pin.sym} -280 -240 0 1 {name=l11 lab=vss}
N -280 -300 -150 -300 {}
C {lab_pin.sym} -150 -300 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=Mr1 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -100 0 0 {name=l13 lab=iref}
N -280 -130 -280 -160 {}
C {lab_pin.sym} -280 -160 0 1 {name=l14 lab=iref}
N -280 -70 -280 -40 {}
C {lab_pin.sym} -280 -40 0 1 {name=l15 lab=vss}
N -280 -100 -150 -100 {}
C {lab_pin.sym} -150 -100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=Mr2 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 100 0 0 {name=l17 lab=iref}
N -280 70 -280 40 {}
C {lab_pin.sym} -280 40 0 1 {name=l18 lab=iref}
N -280 130 -280 160 {}
C {lab_pin.sym} -280 160 0 1 {name=l19 lab=vss}
N -280 100 -150 100 {}
C {lab_pin.sym} -150 100 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=Mr3 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 300 0 0 {name=l21 lab=iref}
N -280 270 -280 240 {}
C {lab_pin.sym} -280 240 0 1 {name=l22 lab=iref}
N -280 330 -280 360 {}
C {lab_pin.sym} -280 360 0 1 {name=l23 lab=vss}
N -280 300 -150 300 {}
C {lab_pin.sym} -150 300 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 500 0 0 {name=Mr4 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 500 0 0 {name=l25 lab=iref}
N -280 470 -280 440 {}
C {lab_pin.sym} -280 440 0 1 {name=l26 lab=iref}
N -280 530 -280 560 {}
C {lab_pin.sym} -280 560 0 1 {name=l27 lab=vss}
N -280 500 -150 500 {}
C {lab_pin.sym} -150 500 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 700 0 0 {name=Mr5 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 700 0 0 {name=l29 lab=iref}
N -280 670 -280 640 {}
C {lab_pin.sym} -280 640 0 1 {name=l30 lab=iref}
N -280 730 -280 760 {}
C {lab_pin.sym} -280 760 0 1 {name=l31 lab=vss}
N -280 700 -150 700 {}
C {lab_pin.sym} -150 700 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 900 0 0 {name=Mn1 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 900 0 0 {name=l33 lab=iref}
N -280 870 -280 840 {}
C {lab_pin.sym} -280 840 0 1 {name=l34 lab=pb}
N -280 930 -280 960 {}
C {lab_pin.sym} -280 960 0 1 {name=l35 lab=vss}
N -280 900 -150 900 {}
C {lab_pin.sym} -150 900 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 1100 0 0 {name=Mn2 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 1100 0 0 {name=l37 lab=iref}
N -280 1070 -280 1040 {}
C {lab_pin.sym} -280 1040 0 1 {name=l38 lab=pb}
N -280 1130 -280 1160 {}
C {lab_pin.sym} -280 1160 0 1 {name=l39 lab=vss}
N -280 1100 -150 1100 {}
C {lab_pin.sym} -150 1100 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 1300 0 0 {name=Mn3 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 1300 0 0 {name=l41 lab=iref}
N -280 1270 -280 1240 {}
C {lab_pin.sym} -280 1240 0 1 {name=l42 lab=pb}
N -280 1330 -280 1360 {}
C {lab_pin.sym} -280 1360 0 1 {name=l43 lab=vss}
N -280 1300 -150 1300 {}
C {lab_pin.sym} -150 1300 0 1 {name=l44 lab=vss}
