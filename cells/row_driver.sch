v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -360 0 0 {name=p1 lab=PA}
C {devices/ipin.sym} -400 -330 0 0 {name=p2 lab=PB}
C {devices/ipin.sym} -400 -300 0 0 {name=p3 lab=WCLK}
C {devices/ipin.sym} -400 -270 0 0 {name=p4 lab=RCLK}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=SLEEP}
C {devices/opin.sym} -400 -210 0 0 {name=p6 lab=WL}
C {devices/opin.sym} -400 -180 0 0 {name=p7 lab=RWL}
C {devices/iopin.sym} -400 -150 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p9 lab=VNW}
C {devices/iopin.sym} -400 -90 0 0 {name=p10 lab=VSS}
T {Word line drivers} -400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, keeps the clock load down} 120 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=WLB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=WCLK}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, keeps the clock load down} 570 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 470 30 0 1 {name=l5 lab=WLB}
C {devices/lab_pin.sym} 430 0 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 470 0 0 1 {name=l8 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, keeps the clock load down} 1020 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 30 0 1 {name=l9 lab=WLB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 lab=PA}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l12 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MN1 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.15 ps=1.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three, clock on top for speed} 120 128 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 110 0 1 {name=l13 lab=WLB}
C {devices/lab_pin.sym} -20 140 0 0 {name=l14 lab=WCLK}
C {devices/lab_pin.sym} 20 170 0 1 {name=l15 lab=WLS1}
C {devices/lab_pin.sym} 20 140 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN2 L=0.15 W=1.0 nf=1 mult=1 ad=0.15 pd=1.3 as=0.15 ps=1.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three, clock on top for speed} 120 248 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=WLS1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=PB}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=WLS2}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=MN3 L=0.15 W=1.0 nf=1 mult=1 ad=0.15 pd=1.3 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three, clock on top for speed} 120 368 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 350 0 1 {name=l21 lab=WLS2}
C {devices/lab_pin.sym} -20 380 0 0 {name=l22 lab=PA}
C {devices/lab_pin.sym} 20 410 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 380 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=MP4 L=0.15 W=4.5 nf=1 mult=1 ad=1.305 pd=9.58 as=1.305 ps=9.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: holds VDD while idle, 1.5x W keeps the 30 fF rise} 120 588 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 630 0 1 {name=l25 lab=WL}
C {devices/lab_pin.sym} -20 600 0 0 {name=l26 lab=WLB}
C {devices/lab_pin.sym} 20 570 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l28 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MN4 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls the 30 fF line down at the falling edge} 120 708 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 690 0 1 {name=l29 lab=WL}
C {devices/lab_pin.sym} -20 720 0 0 {name=l30 lab=WLB}
C {devices/lab_pin.sym} 20 750 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 720 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, keeps the clock load down} 1920 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l33 lab=RWLB}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l34 lab=RCLK}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l36 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 2250 0 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, keeps the clock load down} 2370 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2270 30 0 1 {name=l37 lab=RWLB}
C {devices/lab_pin.sym} 2230 0 0 0 {name=l38 lab=PB}
C {devices/lab_pin.sym} 2270 -30 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 2270 0 0 1 {name=l40 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MP7 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, keeps the clock load down} 2820 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l41 lab=RWLB}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l42 lab=PA}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l44 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 1800 140 0 0 {name=MN5 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.15 ps=1.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three, clock on top for speed} 1920 128 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 110 0 1 {name=l45 lab=RWLB}
C {devices/lab_pin.sym} 1780 140 0 0 {name=l46 lab=RCLK}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l47 lab=RWLS1}
C {devices/lab_pin.sym} 1820 140 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=MN6 L=0.15 W=1.0 nf=1 mult=1 ad=0.15 pd=1.3 as=0.15 ps=1.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three, clock on top for speed} 1920 248 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l49 lab=RWLS1}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l50 lab=PB}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l51 lab=RWLS2}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 380 0 0 {name=MN7 L=0.15 W=1.0 nf=1 mult=1 ad=0.15 pd=1.3 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three, clock on top for speed} 1920 368 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l53 lab=RWLS2}
C {devices/lab_pin.sym} 1780 380 0 0 {name=l54 lab=PA}
C {devices/lab_pin.sym} 1820 410 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1820 380 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 600 0 0 {name=MP8 L=0.15 W=4.5 nf=1 mult=1 ad=1.305 pd=9.58 as=1.305 ps=9.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: holds VDD while idle, 1.5x W keeps the 30 fF rise} 1920 588 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l57 lab=RWL}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l58 lab=RWLB}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l60 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 1800 720 0 0 {name=MN8 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls the 30 fF line down at the falling edge} 1920 708 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l61 lab=RWL}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l62 lab=RWLB}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l64 lab=VSS}
T {Sleep clamps: hold WL and RWL at VSS while VDDP is off} 0 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: holds WL against leakage only, adds 1 fF to the line} 40 1020 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l65 lab=WL}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l66 lab=SLEEP}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: holds RWL against leakage only, adds 1 fF to the line} 1840 1020 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1010 0 0 {name=l69 lab=RWL}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l70 lab=SLEEP}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1820 1040 0 0 {name=l72 lab=VSS}
