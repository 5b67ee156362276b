v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1 L=0.15 W=6.0 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off while RBL is precharged, 6 um so that the trip stays near 0.55 VDD} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.088 ps=0.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {six minimum devices stacked: as weak as two at 0.5 um, and the body effect lifts the trip} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.088 pd=0.84 as=0.088 ps=0.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M2} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.088 pd=0.84 as=0.088 ps=0.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M2} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.088 pd=0.84 as=0.088 ps=0.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M2} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.088 pd=0.84 as=0.088 ps=0.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M2} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.088 pd=0.84 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M2} 40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast fall of DOUT into the flip-flop D pin and wire} 440 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=SO}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=RBL}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VNW}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=SO}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=RBL}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=MID1}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=MID1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=RBL}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=MID2}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 20 570 0 0 {name=l13 lab=MID2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=RBL}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 lab=MID3}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 20 770 0 0 {name=l17 lab=MID3}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=RBL}
C {devices/lab_pin.sym} 20 830 0 0 {name=l19 lab=MID4}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 20 970 0 0 {name=l21 lab=MID4}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 lab=RBL}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l23 lab=MID5}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l25 lab=MID5}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l26 lab=RBL}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 420 170 0 0 {name=l33 lab=DOUT}
C {devices/lab_pin.sym} 380 200 0 0 {name=l34 lab=SO}
C {devices/lab_pin.sym} 420 230 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 0 {name=l36 lab=VSS}
C {devices/ipin.sym} -300 -370 0 0 {name=p1 lab=RBL}
C {devices/ipin.sym} -300 -340 0 0 {name=p2 lab=SLEEP}
C {devices/opin.sym} -300 -310 0 0 {name=p3 lab=SO}
C {devices/opin.sym} -300 -280 0 0 {name=p4 lab=DOUT}
C {devices/iopin.sym} -300 -250 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 -220 0 0 {name=p6 lab=VNW}
C {devices/iopin.sym} -300 -190 0 0 {name=p7 lab=VSS}
T {DOUT = NOR(SO, SLEEP): 0 in sleep with nothing fighting} 400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=M10 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pull-up, top: SLEEP is static, twice M8 so that the pair rises as the old 0.84 um did} 440 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l37 lab=DMID}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l38 lab=SLEEP}
C {devices/lab_pin.sym} 420 -190 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 420 -160 0 0 {name=l40 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M8 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pull-up next to DOUT, twice the old 0.84 um} 440 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 30 0 0 {name=l41 lab=DOUT}
C {devices/lab_pin.sym} 380 0 0 0 {name=l42 lab=SO}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l43 lab=DMID}
C {devices/lab_pin.sym} 420 0 0 0 {name=l44 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M11 L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds DOUT at 0 in sleep; L 1 so that it adds little leakage while awake} 840 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 170 0 0 {name=l45 lab=DOUT}
C {devices/lab_pin.sym} 780 200 0 0 {name=l46 lab=SLEEP}
C {devices/lab_pin.sym} 820 230 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 820 200 0 0 {name=l48 lab=VSS}
