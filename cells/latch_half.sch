v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -60 0 0 {name=M1 L=1.0 W=0.42 nf=1 mult=1 ad=0.12 pd=1.42 as=0.12 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt 0.42/1.0: weak enough for the access device to win at fs cold, about 1 pA off} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 pd=1.42 as=0.09 ps=0.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: a write is won on the node pulled low, so the stack need not be strong} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.09 pd=0.84 as=0.12 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, minimum: stacking cuts leakage and raises the trip point} 40 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l3 lab=IN}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l4 lab=OUT}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=OUT}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 90 0 0 {name=l8 lab=TAIL}
C {devices/lab_pin.sym} 20 150 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} -20 180 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 20 180 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 210 0 0 {name=l12 lab=VSS}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -100 -200 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 -160 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 -120 0 0 {name=p4 lab=VSS}
