v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -360 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -400 -330 0 0 {name=p2 lab=A1}
C {devices/opin.sym} -400 -300 0 0 {name=p3 lab=P0}
C {devices/opin.sym} -400 -270 0 0 {name=p4 lab=P1}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=P2}
C {devices/opin.sym} -400 -210 0 0 {name=p6 lab=P3}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -150 0 0 {name=p8 lab=VNW}
C {devices/iopin.sym} -400 -120 0 0 {name=p9 lab=VSS}
T {2-to-4 predecoder} -400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MP1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off for a high input, drive of twice the NMOS} 120 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=A0B}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, two NAND2 inputs} 120 108 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 lab=A0B}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=A0}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=MP2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off for a high input, drive of twice the NMOS} 120 388 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 430 0 1 {name=l9 lab=A1B}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=A1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, two NAND2 inputs} 120 508 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 490 0 1 {name=l13 lab=A1B}
C {devices/lab_pin.sym} -20 520 0 0 {name=l14 lab=A1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=MP3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off on the selected output, not timed} 1120 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l17 lab=P0B}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=A0B}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l20 lab=VNW}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1450 0 0 0 {name=MP4 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off on the selected output, not timed} 1570 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1470 30 0 1 {name=l21 lab=P0B}
C {devices/lab_pin.sym} 1430 0 0 0 {name=l22 lab=A1B}
C {devices/lab_pin.sym} 1470 -30 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1470 0 0 1 {name=l24 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 1000 140 0 0 {name=MN3 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.15 ps=1.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of two, one inverter load} 1120 128 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 110 0 1 {name=l25 lab=P0B}
C {devices/lab_pin.sym} 980 140 0 0 {name=l26 lab=A0B}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l27 lab=P0S1}
C {devices/lab_pin.sym} 1020 140 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=MN4 L=0.15 W=1.0 nf=1 mult=1 ad=0.15 pd=1.3 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of two, one inverter load} 1120 248 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l29 lab=P0S1}
C {devices/lab_pin.sym} 980 260 0 0 {name=l30 lab=A1B}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 500 0 0 {name=MP5 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off on three outputs, 1.5x W for eight NAND3 inputs and 48 fF} 1120 488 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l33 lab=P0}
C {devices/lab_pin.sym} 980 500 0 0 {name=l34 lab=P0B}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l36 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 1000 620 0 0 {name=MN5 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {eight NAND3 inputs and 48 fF of wire} 1120 608 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 590 0 1 {name=l37 lab=P0}
C {devices/lab_pin.sym} 980 620 0 0 {name=l38 lab=P0B}
C {devices/lab_pin.sym} 1020 650 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1020 620 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 0 0 0 {name=MP6 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off on the selected output, not timed} 2920 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l41 lab=P1B}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l42 lab=A0}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l44 lab=VNW}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3250 0 0 0 {name=MP7 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off on the selected output, not timed} 3370 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3270 30 0 1 {name=l45 lab=P1B}
C {devices/lab_pin.sym} 3230 0 0 0 {name=l46 lab=A1B}
C {devices/lab_pin.sym} 3270 -30 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 3270 0 0 1 {name=l48 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 2800 140 0 0 {name=MN6 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.15 ps=1.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of two, one inverter load} 2920 128 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 110 0 1 {name=l49 lab=P1B}
C {devices/lab_pin.sym} 2780 140 0 0 {name=l50 lab=A0}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l51 lab=P1S1}
C {devices/lab_pin.sym} 2820 140 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 260 0 0 {name=MN7 L=0.15 W=1.0 nf=1 mult=1 ad=0.15 pd=1.3 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of two, one inverter load} 2920 248 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l53 lab=P1S1}
C {devices/lab_pin.sym} 2780 260 0 0 {name=l54 lab=A1B}
C {devices/lab_pin.sym} 2820 290 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2820 260 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 500 0 0 {name=MP8 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off on three outputs, 1.5x W for eight NAND3 inputs and 48 fF} 2920 488 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 530 0 1 {name=l57 lab=P1}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l58 lab=P1B}
C {devices/lab_pin.sym} 2820 470 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 2820 500 0 1 {name=l60 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 2800 620 0 0 {name=MN8 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {eight NAND3 inputs and 48 fF of wire} 2920 608 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 590 0 1 {name=l61 lab=P1}
C {devices/lab_pin.sym} 2780 620 0 0 {name=l62 lab=P1B}
C {devices/lab_pin.sym} 2820 650 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2820 620 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4600 0 0 0 {name=MP9 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off on the selected output, not timed} 4720 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4620 30 0 1 {name=l65 lab=P2B}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l66 lab=A0B}
C {devices/lab_pin.sym} 4620 -30 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 4620 0 0 1 {name=l68 lab=VNW}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5050 0 0 0 {name=MP10 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off on the selected output, not timed} 5170 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5070 30 0 1 {name=l69 lab=P2B}
C {devices/lab_pin.sym} 5030 0 0 0 {name=l70 lab=A1}
C {devices/lab_pin.sym} 5070 -30 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 5070 0 0 1 {name=l72 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 4600 140 0 0 {name=MN9 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.15 ps=1.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of two, one inverter load} 4720 128 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4620 110 0 1 {name=l73 lab=P2B}
C {devices/lab_pin.sym} 4580 140 0 0 {name=l74 lab=A0B}
C {devices/lab_pin.sym} 4620 170 0 1 {name=l75 lab=P2S1}
C {devices/lab_pin.sym} 4620 140 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4600 260 0 0 {name=MN10 L=0.15 W=1.0 nf=1 mult=1 ad=0.15 pd=1.3 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of two, one inverter load} 4720 248 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4620 230 0 1 {name=l77 lab=P2S1}
C {devices/lab_pin.sym} 4580 260 0 0 {name=l78 lab=A1}
C {devices/lab_pin.sym} 4620 290 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 4620 260 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4600 500 0 0 {name=MP11 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off on three outputs, 1.5x W for eight NAND3 inputs and 48 fF} 4720 488 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4620 530 0 1 {name=l81 lab=P2}
C {devices/lab_pin.sym} 4580 500 0 0 {name=l82 lab=P2B}
C {devices/lab_pin.sym} 4620 470 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 4620 500 0 1 {name=l84 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 4600 620 0 0 {name=MN11 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {eight NAND3 inputs and 48 fF of wire} 4720 608 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4620 590 0 1 {name=l85 lab=P2}
C {devices/lab_pin.sym} 4580 620 0 0 {name=l86 lab=P2B}
C {devices/lab_pin.sym} 4620 650 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 4620 620 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6400 0 0 0 {name=MP12 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off on the selected output, not timed} 6520 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6420 30 0 1 {name=l89 lab=P3B}
C {devices/lab_pin.sym} 6380 0 0 0 {name=l90 lab=A0}
C {devices/lab_pin.sym} 6420 -30 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 6420 0 0 1 {name=l92 lab=VNW}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6850 0 0 0 {name=MP13 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off on the selected output, not timed} 6970 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6870 30 0 1 {name=l93 lab=P3B}
C {devices/lab_pin.sym} 6830 0 0 0 {name=l94 lab=A1}
C {devices/lab_pin.sym} 6870 -30 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 6870 0 0 1 {name=l96 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 6400 140 0 0 {name=MN12 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.15 ps=1.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of two, one inverter load} 6520 128 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6420 110 0 1 {name=l97 lab=P3B}
C {devices/lab_pin.sym} 6380 140 0 0 {name=l98 lab=A0}
C {devices/lab_pin.sym} 6420 170 0 1 {name=l99 lab=P3S1}
C {devices/lab_pin.sym} 6420 140 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6400 260 0 0 {name=MN13 L=0.15 W=1.0 nf=1 mult=1 ad=0.15 pd=1.3 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of two, one inverter load} 6520 248 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6420 230 0 1 {name=l101 lab=P3S1}
C {devices/lab_pin.sym} 6380 260 0 0 {name=l102 lab=A1}
C {devices/lab_pin.sym} 6420 290 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 6420 260 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6400 500 0 0 {name=MP14 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off on three outputs, 1.5x W for eight NAND3 inputs and 48 fF} 6520 488 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6420 530 0 1 {name=l105 lab=P3}
C {devices/lab_pin.sym} 6380 500 0 0 {name=l106 lab=P3B}
C {devices/lab_pin.sym} 6420 470 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 6420 500 0 1 {name=l108 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 6400 620 0 0 {name=MN14 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {eight NAND3 inputs and 48 fF of wire} 6520 608 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6420 590 0 1 {name=l109 lab=P3}
C {devices/lab_pin.sym} 6380 620 0 0 {name=l110 lab=P3B}
C {devices/lab_pin.sym} 6420 650 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 6420 620 0 1 {name=l112 lab=VSS}
