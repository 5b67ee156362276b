v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {latch_half.sym} 0 -300 0 0 {name=x1}
T {drives Q from QB} -40 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l1 lab=QB}
C {devices/lab_pin.sym} 40 -300 0 0 {name=l2 lab=Q}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l4 lab=VSS}
C {latch_half.sym} 0 -150 0 0 {name=x2}
T {drives QB from Q} -40 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 -150 0 0 {name=l5 lab=Q}
C {devices/lab_pin.sym} 40 -150 0 0 {name=l6 lab=QB}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=N5 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 pd=1.42 as=0.12 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15: short, the write margin rests on its drive over the hvt pull-up} 340 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=BL}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=WL}
C {devices/lab_pin.sym} 320 0 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 320 30 0 0 {name=l12 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=N6 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 pd=1.42 as=0.12 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as N5, for a symmetric write} 340 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 120 0 0 {name=l13 lab=BLB}
C {devices/lab_pin.sym} 280 150 0 0 {name=l14 lab=WL}
C {devices/lab_pin.sym} 320 150 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 180 0 0 {name=l16 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=N7 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 pd=1.42 as=0.09 ps=0.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: three in series still trip 20 fF of RBL in about 0.25 ns at fs} 640 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=RBL}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=RWL}
C {devices/lab_pin.sym} 620 0 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 620 30 0 0 {name=l20 lab=R1}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=N8 L=0.15 W=0.42 nf=1 mult=1 ad=0.09 pd=0.84 as=0.09 ps=0.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as N7} 640 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 90 0 0 {name=l21 lab=R1}
C {devices/lab_pin.sym} 580 120 0 0 {name=l22 lab=RWL}
C {devices/lab_pin.sym} 620 120 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 150 0 0 {name=l24 lab=R2}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=N9 L=0.15 W=0.42 nf=1 mult=1 ad=0.09 pd=0.84 as=0.12 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as N7, minimum gate load on QB} 640 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 210 0 0 {name=l25 lab=R2}
C {devices/lab_pin.sym} 580 240 0 0 {name=l26 lab=QB}
C {devices/lab_pin.sym} 620 240 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 620 270 0 0 {name=l28 lab=VSS}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} -300 -340 0 0 {name=p3 lab=RBL}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=WL}
C {devices/ipin.sym} -300 -280 0 0 {name=p5 lab=RWL}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=VSS}
