v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 pd=2.26 as=0.244 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: DIN settles long before WCLK, and this device leaks while DIN is high} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, DIN settles in the low phase} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.21 ps=2.0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {wide: the stack must empty 20 fF of BL in about 0.2 ns} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 ad=0.21 pd=2.0 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches M3, data device at the foot} 440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.21 ps=2.0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M3, for BLB} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 ad=0.21 pd=2.0 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M4} 840 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=DINB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=DIN}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VNW}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=DINB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=DIN}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=BL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=WCLK}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=NBL}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 420 170 0 0 {name=l13 lab=NBL}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 lab=DINB}
C {devices/lab_pin.sym} 420 230 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=BLB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=WCLK}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=NBLB}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 820 170 0 0 {name=l21 lab=NBLB}
C {devices/lab_pin.sym} 780 200 0 0 {name=l22 lab=DIN}
C {devices/lab_pin.sym} 820 230 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 820 200 0 0 {name=l24 lab=VSS}
C {devices/ipin.sym} -300 -370 0 0 {name=p1 lab=WCLK}
C {devices/ipin.sym} -300 -340 0 0 {name=p2 lab=DIN}
C {devices/iopin.sym} -300 -310 0 0 {name=p3 lab=BL}
C {devices/iopin.sym} -300 -280 0 0 {name=p4 lab=BLB}
C {devices/iopin.sym} -300 -250 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 -220 0 0 {name=p6 lab=VNW}
C {devices/iopin.sym} -300 -190 0 0 {name=p7 lab=VSS}
