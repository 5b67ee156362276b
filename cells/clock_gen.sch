v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -360 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -330 0 0 {name=p2 lab=WE}
C {devices/ipin.sym} -400 -300 0 0 {name=p3 lab=RE}
C {devices/ipin.sym} -400 -270 0 0 {name=p4 lab=PCHBF}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=SLEEP}
C {devices/opin.sym} -400 -210 0 0 {name=p6 lab=PCHB}
C {devices/opin.sym} -400 -180 0 0 {name=p7 lab=WCLK}
C {devices/opin.sym} -400 -150 0 0 {name=p8 lab=RCLK}
C {devices/iopin.sym} -400 -120 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 -90 0 0 {name=p10 lab=VNW}
C {devices/iopin.sym} -400 -60 0 0 {name=p11 lab=VSS}
T {Precharge and word line clocks} -400 -520 0 0 0.3 0.3 {}
T {PCHB = CLK or REP} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=4.0 nf=1 mult=1 ad=0.6 pd=4.3 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair into a 24 fF gate} 120 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=HOLDS1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MP2 L=0.15 W=4.0 nf=1 mult=1 ad=1.16 pd=8.58 as=0.6 ps=4.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair into a 24 fF gate} 120 108 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 150 0 1 {name=l5 lab=HOLDB}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=REP}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=HOLDS1}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN1 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls HOLDB down on the rising CLK} 120 248 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 lab=HOLDB}
C {devices/lab_pin.sym} -20 260 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 260 0 0 {name=MN2 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls HOLDB down on the rising CLK} 570 248 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 470 230 0 1 {name=l13 lab=HOLDB}
C {devices/lab_pin.sym} 430 260 0 0 {name=l14 lab=REP}
C {devices/lab_pin.sym} 470 290 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 470 260 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 500 0 0 {name=MP3 L=0.15 W=24 nf=1 mult=1 ad=6.96 pd=48.58 as=6.96 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off while CLK is low, 1.5x W keeps the 120 fF rise} 120 488 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 530 0 1 {name=l17 lab=PCHB}
C {devices/lab_pin.sym} -20 500 0 0 {name=l18 lab=HOLDB}
C {devices/lab_pin.sym} 20 470 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 500 0 1 {name=l20 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MN3 L=0.15 W=5.0 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {turns the precharge back on} 120 608 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 590 0 1 {name=l21 lab=PCHB}
C {devices/lab_pin.sym} -20 620 0 0 {name=l22 lab=HOLDB}
C {devices/lab_pin.sym} 20 650 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 620 0 1 {name=l24 lab=VSS}
T {PCHBF retimed, adds delay so that PCHBF is at 90 percent before WCLK or RCLK moves} 1400 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MP4 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {about twice the NMOS} 1520 988 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l25 lab=PCHBFB}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l26 lab=PCHBF}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l28 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1120 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, one inverter load} 1520 1108 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1090 0 1 {name=l29 lab=PCHBFB}
C {devices/lab_pin.sym} 1380 1120 0 0 {name=l30 lab=PCHBF}
C {devices/lab_pin.sym} 1420 1150 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1420 1120 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 1000 0 0 {name=MP5 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off while CLK is low, 1.5x W for three gate inputs} 2120 988 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l33 lab=PCHBFD}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l34 lab=PCHBFB}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l36 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1120 0 0 {name=MN5 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {three gate inputs} 2120 1108 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1090 0 1 {name=l37 lab=PCHBFD}
C {devices/lab_pin.sym} 1980 1120 0 0 {name=l38 lab=PCHBFB}
C {devices/lab_pin.sym} 2020 1150 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2020 1120 0 1 {name=l40 lab=VSS}
T {WCLK = CLK and PCHBF and WE, RCLK = CLK and PCHBF and RE} 1400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP6 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {not timed} 1520 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l41 lab=WCLKB}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l42 lab=PCHBFD}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l44 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 1850 0 0 0 {name=MP7 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {CLK pull-up, ends the clock one gate after CLK} 1970 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1870 30 0 1 {name=l45 lab=WCLKB}
C {devices/lab_pin.sym} 1830 0 0 0 {name=l46 lab=CLK}
C {devices/lab_pin.sym} 1870 -30 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1870 0 0 1 {name=l48 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MP8 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {not timed} 2420 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l49 lab=WCLKB}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l50 lab=WE}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l52 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 1400 140 0 0 {name=MN6 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.3 ps=2.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three into a 13 fF gate} 1520 128 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l53 lab=WCLKB}
C {devices/lab_pin.sym} 1380 140 0 0 {name=l54 lab=PCHBFD}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l55 lab=WCLKS1}
C {devices/lab_pin.sym} 1420 140 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=MN7 L=0.15 W=2.0 nf=1 mult=1 ad=0.3 pd=2.3 as=0.3 ps=2.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three into a 13 fF gate} 1520 248 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l57 lab=WCLKS1}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l58 lab=CLK}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l59 lab=WCLKS2}
C {devices/lab_pin.sym} 1420 260 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 380 0 0 {name=MN8 L=0.15 W=2.0 nf=1 mult=1 ad=0.3 pd=2.3 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three into a 13 fF gate} 1520 368 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l61 lab=WCLKS2}
C {devices/lab_pin.sym} 1380 380 0 0 {name=l62 lab=WE}
C {devices/lab_pin.sym} 1420 410 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 600 0 0 {name=MP9 L=0.15 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off while CLK is low, 1.5x W for about 125 fF} 1520 588 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l65 lab=WCLK}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l66 lab=WCLKB}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l68 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 1400 720 0 0 {name=MN9 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls about 125 fF down at the falling edge} 1520 708 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l69 lab=WCLK}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l70 lab=WCLKB}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MP10 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {not timed} 3320 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l73 lab=RCLKB}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l74 lab=PCHBFD}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l76 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 3650 0 0 0 {name=MP11 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {CLK pull-up, ends the clock one gate after CLK} 3770 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3670 30 0 1 {name=l77 lab=RCLKB}
C {devices/lab_pin.sym} 3630 0 0 0 {name=l78 lab=CLK}
C {devices/lab_pin.sym} 3670 -30 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 3670 0 0 1 {name=l80 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 4100 0 0 0 {name=MP12 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {not timed} 4220 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4120 30 0 1 {name=l81 lab=RCLKB}
C {devices/lab_pin.sym} 4080 0 0 0 {name=l82 lab=RE}
C {devices/lab_pin.sym} 4120 -30 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 4120 0 0 1 {name=l84 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 3200 140 0 0 {name=MN10 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.3 ps=2.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three into a 13 fF gate} 3320 128 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 110 0 1 {name=l85 lab=RCLKB}
C {devices/lab_pin.sym} 3180 140 0 0 {name=l86 lab=PCHBFD}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l87 lab=RCLKS1}
C {devices/lab_pin.sym} 3220 140 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 260 0 0 {name=MN11 L=0.15 W=2.0 nf=1 mult=1 ad=0.3 pd=2.3 as=0.3 ps=2.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three into a 13 fF gate} 3320 248 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l89 lab=RCLKS1}
C {devices/lab_pin.sym} 3180 260 0 0 {name=l90 lab=CLK}
C {devices/lab_pin.sym} 3220 290 0 1 {name=l91 lab=RCLKS2}
C {devices/lab_pin.sym} 3220 260 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 380 0 0 {name=MN12 L=0.15 W=2.0 nf=1 mult=1 ad=0.3 pd=2.3 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three into a 13 fF gate} 3320 368 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 350 0 1 {name=l93 lab=RCLKS2}
C {devices/lab_pin.sym} 3180 380 0 0 {name=l94 lab=RE}
C {devices/lab_pin.sym} 3220 410 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 3220 380 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 600 0 0 {name=MP13 L=0.15 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off while CLK is low, 1.5x W for about 125 fF} 3320 588 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l97 lab=RCLK}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l98 lab=RCLKB}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l100 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 3200 720 0 0 {name=MN13 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls about 125 fF down at the falling edge} 3320 708 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 690 0 1 {name=l101 lab=RCLK}
C {devices/lab_pin.sym} 3180 720 0 0 {name=l102 lab=RCLKB}
C {devices/lab_pin.sym} 3220 750 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 3220 720 0 1 {name=l104 lab=VSS}
T {Replica clock, an eighth of the clock gate on more than an eighth of its load} 5000 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 0 0 0 {name=MP14 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, scaled clock gate} 5120 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5020 30 0 1 {name=l105 lab=REPCLKB}
C {devices/lab_pin.sym} 4980 0 0 0 {name=l106 lab=PCHBFD}
C {devices/lab_pin.sym} 5020 -30 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 5020 0 0 1 {name=l108 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 5450 0 0 0 {name=MP15 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, scaled clock gate} 5570 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5470 30 0 1 {name=l109 lab=REPCLKB}
C {devices/lab_pin.sym} 5430 0 0 0 {name=l110 lab=CLK}
C {devices/lab_pin.sym} 5470 -30 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 5470 0 0 1 {name=l112 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 5900 0 0 0 {name=MP16 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, scaled clock gate} 6020 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5920 30 0 1 {name=l113 lab=REPCLKB}
C {devices/lab_pin.sym} 5880 0 0 0 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 5920 -30 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 5920 0 0 1 {name=l116 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 5000 140 0 0 {name=MN14 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.063 ps=0.72 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, scaled clock gate} 5120 128 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5020 110 0 1 {name=l117 lab=REPCLKB}
C {devices/lab_pin.sym} 4980 140 0 0 {name=l118 lab=PCHBFD}
C {devices/lab_pin.sym} 5020 170 0 1 {name=l119 lab=REPCLKS1}
C {devices/lab_pin.sym} 5020 140 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 260 0 0 {name=MN15 L=0.15 W=0.42 nf=1 mult=1 ad=0.063 pd=0.72 as=0.063 ps=0.72 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, scaled clock gate} 5120 248 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5020 230 0 1 {name=l121 lab=REPCLKS1}
C {devices/lab_pin.sym} 4980 260 0 0 {name=l122 lab=CLK}
C {devices/lab_pin.sym} 5020 290 0 1 {name=l123 lab=REPCLKS2}
C {devices/lab_pin.sym} 5020 260 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 380 0 0 {name=MN16 L=0.15 W=0.42 nf=1 mult=1 ad=0.063 pd=0.72 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, scaled clock gate} 5120 368 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5020 350 0 1 {name=l125 lab=REPCLKS2}
C {devices/lab_pin.sym} 4980 380 0 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 5020 410 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 5020 380 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5000 600 0 0 {name=MP17 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {an eighth of the clock driver} 5120 588 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5020 630 0 1 {name=l129 lab=REPCLK}
C {devices/lab_pin.sym} 4980 600 0 0 {name=l130 lab=REPCLKB}
C {devices/lab_pin.sym} 5020 570 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 5020 600 0 1 {name=l132 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 5000 720 0 0 {name=MN17 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {an eighth of the clock driver} 5120 708 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5020 690 0 1 {name=l133 lab=REPCLK}
C {devices/lab_pin.sym} 4980 720 0 0 {name=l134 lab=REPCLKB}
C {devices/lab_pin.sym} 5020 750 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 5020 720 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 900 0 0 {name=MN18 L=0.5 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy gate, 7 fF} 5120 888 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5020 870 0 1 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 4980 900 0 0 {name=l138 lab=REPCLK}
C {devices/lab_pin.sym} 5020 930 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 5020 900 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5450 900 0 0 {name=MN19 L=0.5 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy gate, 7 fF} 5570 888 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5470 870 0 1 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 5430 900 0 0 {name=l142 lab=REPCLK}
C {devices/lab_pin.sym} 5470 930 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 5470 900 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5900 900 0 0 {name=MN20 L=0.5 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy gate, 7 fF} 6020 888 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5920 870 0 1 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 5880 900 0 0 {name=l146 lab=REPCLK}
C {devices/lab_pin.sym} 5920 930 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 5920 900 0 1 {name=l148 lab=VSS}
T {Replica word line, the row driver on a word line and a third of dummy gates} 7000 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 0 0 0 {name=MP18 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as in row_driver} 7120 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7020 30 0 1 {name=l149 lab=REPB}
C {devices/lab_pin.sym} 6980 0 0 0 {name=l150 lab=REPCLK}
C {devices/lab_pin.sym} 7020 -30 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 7020 0 0 1 {name=l152 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 7450 0 0 0 {name=MP19 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as in row_driver} 7570 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7470 30 0 1 {name=l153 lab=REPB}
C {devices/lab_pin.sym} 7430 0 0 0 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 7470 -30 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 7470 0 0 1 {name=l156 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 7900 0 0 0 {name=MP20 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as in row_driver} 8020 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7920 30 0 1 {name=l157 lab=REPB}
C {devices/lab_pin.sym} 7880 0 0 0 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 7920 -30 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 7920 0 0 1 {name=l160 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 7000 140 0 0 {name=MN21 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.15 ps=1.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as in row_driver} 7120 128 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7020 110 0 1 {name=l161 lab=REPB}
C {devices/lab_pin.sym} 6980 140 0 0 {name=l162 lab=REPCLK}
C {devices/lab_pin.sym} 7020 170 0 1 {name=l163 lab=REPS1}
C {devices/lab_pin.sym} 7020 140 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7000 260 0 0 {name=MN22 L=0.15 W=1.0 nf=1 mult=1 ad=0.15 pd=1.3 as=0.15 ps=1.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as in row_driver} 7120 248 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7020 230 0 1 {name=l165 lab=REPS1}
C {devices/lab_pin.sym} 6980 260 0 0 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 7020 290 0 1 {name=l167 lab=REPS2}
C {devices/lab_pin.sym} 7020 260 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7000 380 0 0 {name=MN23 L=0.15 W=1.0 nf=1 mult=1 ad=0.15 pd=1.3 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as in row_driver} 7120 368 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7020 350 0 1 {name=l169 lab=REPS2}
C {devices/lab_pin.sym} 6980 380 0 0 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 7020 410 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 7020 380 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 7000 600 0 0 {name=MP21 L=0.15 W=4.5 nf=1 mult=1 ad=1.305 pd=9.58 as=1.305 ps=9.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {as in row_driver} 7120 588 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7020 630 0 1 {name=l173 lab=REP}
C {devices/lab_pin.sym} 6980 600 0 0 {name=l174 lab=REPB}
C {devices/lab_pin.sym} 7020 570 0 1 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 7020 600 0 1 {name=l176 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 7000 720 0 0 {name=MN24 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as in row_driver} 7120 708 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7020 690 0 1 {name=l177 lab=REP}
C {devices/lab_pin.sym} 6980 720 0 0 {name=l178 lab=REPB}
C {devices/lab_pin.sym} 7020 750 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 7020 720 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7000 900 0 0 {name=MN25 L=0.5 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy gate, 7 fF} 7120 888 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7020 870 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 6980 900 0 0 {name=l182 lab=REP}
C {devices/lab_pin.sym} 7020 930 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 7020 900 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7450 900 0 0 {name=MN26 L=0.5 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy gate, 7 fF} 7570 888 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7470 870 0 1 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 7430 900 0 0 {name=l186 lab=REP}
C {devices/lab_pin.sym} 7470 930 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 7470 900 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7900 900 0 0 {name=MN27 L=0.5 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy gate, 7 fF} 8020 888 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7920 870 0 1 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 7880 900 0 0 {name=l190 lab=REP}
C {devices/lab_pin.sym} 7920 930 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 7920 900 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 8350 900 0 0 {name=MN28 L=0.5 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy gate, 7 fF} 8470 888 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 8370 870 0 1 {name=l193 lab=VSS}
C {devices/lab_pin.sym} 8330 900 0 0 {name=l194 lab=REP}
C {devices/lab_pin.sym} 8370 930 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 8370 900 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 8800 900 0 0 {name=MN29 L=0.5 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy gate, 7 fF} 8920 888 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 8820 870 0 1 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 8780 900 0 0 {name=l198 lab=REP}
C {devices/lab_pin.sym} 8820 930 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 8820 900 0 1 {name=l200 lab=VSS}
T {Sleep clamp: holds PCHB at VSS while VDDP is off, so the precharge stays on} 0 1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1520 0 0 {name=MN30 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the 16 columns' precharge gates against leakage; 1 um for the wire's coupling} 40 1500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l201 lab=PCHB}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l202 lab=SLEEP}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 20 1520 0 0 {name=l204 lab=VSS}
