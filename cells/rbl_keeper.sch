v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {restores about 27 fF of RBL in well under 1 ns at ss} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=1.0 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long: a fifth of one read stack at fs cold, yet far above the leakage of 16 cells} 440 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=RBL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PCHB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=RBL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=SO}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
C {devices/ipin.sym} -300 -370 0 0 {name=p1 lab=PCHB}
C {devices/ipin.sym} -300 -340 0 0 {name=p2 lab=SO}
C {devices/iopin.sym} -300 -310 0 0 {name=p3 lab=RBL}
C {devices/iopin.sym} -300 -280 0 0 {name=p4 lab=VDD}
