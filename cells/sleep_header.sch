v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -360 0 0 {name=p1 lab=SLEEP}
C {devices/iopin.sym} -400 -330 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -400 -300 0 0 {name=p3 lab=VDDP}
C {devices/iopin.sym} -400 -270 0 0 {name=p4 lab=VSS}
T {Sleep header and VDDP reservoir} -400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MH L=0.35 W=4.5 nf=1 mult=8 ad=1.305 pd=9.58 as=1.305 ps=9.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {header, 8 fingers of 4.5 um at L 0.35: about 10 ns wake at ss, and nominal Vt leaks less than hvt of the same wake} 40 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=VDDP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SLEEP}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MC L=8.0 W=8.0 nf=1 mult=8 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reservoir, 8 MOS capacitors of 8.0 x 8.0 um: with the periphery's own load, holds VDDP's droop in an access near 5 % of VDD} 640 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=VDDP}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 lab=VSS}
