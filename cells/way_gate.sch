v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -360 0 0 {name=p1 lab=WCLK}
C {devices/ipin.sym} -400 -330 0 0 {name=p2 lab=CS}
C {devices/opin.sym} -400 -300 0 0 {name=p3 lab=WCLKS}
C {devices/iopin.sym} -400 -270 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=VNW}
C {devices/iopin.sym} -400 -210 0 0 {name=p6 lab=VSS}
T {Way clock gate} -400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MP1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off while the way is selected, 1.5x W for two gates} 120 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=CSB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two gates, CS settles in the low phase} 1520 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l5 lab=CSB}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l6 lab=CS}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN2 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pass device: the start of the rise and the whole fall} 120 148 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 130 0 1 {name=l9 lab=WCLKS}
C {devices/lab_pin.sym} -20 160 0 0 {name=l10 lab=CS}
C {devices/lab_pin.sym} 20 190 0 1 {name=l11 lab=WCLK}
C {devices/lab_pin.sym} 20 160 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=MP2 L=0.15 W=6.0 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pass device, twice MN2: both ends at VSS while idle} 1520 148 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l13 lab=WCLK}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l14 lab=CSB}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l15 lab=WCLKS}
C {devices/lab_pin.sym} 1420 160 0 1 {name=l16 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds an unselected WCLKS at VSS} 120 308 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 290 0 1 {name=l17 lab=WCLKS}
C {devices/lab_pin.sym} -20 320 0 0 {name=l18 lab=CSB}
C {devices/lab_pin.sym} 20 350 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 320 0 1 {name=l20 lab=VSS}
T {WCLKS = WCLK and CS through a pass gate. A NAND2 and inverter put two gate delays before the write drivers and doubled the write time.} -400 -560 0 0 0.3 0.3 {}
