v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -360 0 0 {name=p1 lab=SO0}
C {devices/ipin.sym} -400 -330 0 0 {name=p2 lab=SO1}
C {devices/ipin.sym} -400 -300 0 0 {name=p3 lab=SO2}
C {devices/ipin.sym} -400 -270 0 0 {name=p4 lab=SO3}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=CS0}
C {devices/ipin.sym} -400 -210 0 0 {name=p6 lab=CS1}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=CS2}
C {devices/ipin.sym} -400 -150 0 0 {name=p8 lab=CS3}
C {devices/ipin.sym} -400 -120 0 0 {name=p9 lab=SLEEP}
C {devices/opin.sym} -400 -90 0 0 {name=p10 lab=DOUT}
C {devices/iopin.sym} -400 -60 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -400 -30 0 0 {name=p12 lab=VNW}
C {devices/iopin.sym} -400 0 0 0 {name=p13 lab=VSS}
T {4:1 column mux and DOUT stage} -400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {on while idle, SO is low} 120 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SO0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=N0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {CS is static, and both ends sit at VDD while idle} 1520 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l6 lab=CS0}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l7 lab=N0}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l8 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN1 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.15 ps=1.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {SO next to the output because it comes last} 120 148 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 130 0 1 {name=l9 lab=N0}
C {devices/lab_pin.sym} -20 160 0 0 {name=l10 lab=SO0}
C {devices/lab_pin.sym} 20 190 0 1 {name=l11 lab=NS0}
C {devices/lab_pin.sym} 20 160 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MN2 L=0.15 W=1.0 nf=1 mult=1 ad=0.15 pd=1.3 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of two into one NAND4 gate} 1520 148 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l13 lab=NS0}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l14 lab=CS0}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1420 160 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {on while idle, SO is low} 120 308 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 290 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 320 0 0 {name=l18 lab=SO1}
C {devices/lab_pin.sym} 20 350 0 1 {name=l19 lab=N1}
C {devices/lab_pin.sym} 20 320 0 1 {name=l20 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 1400 320 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {CS is static, and both ends sit at VDD while idle} 1520 308 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l22 lab=CS1}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l23 lab=N1}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l24 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MN3 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.15 ps=1.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {SO next to the output because it comes last} 120 468 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 450 0 1 {name=l25 lab=N1}
C {devices/lab_pin.sym} -20 480 0 0 {name=l26 lab=SO1}
C {devices/lab_pin.sym} 20 510 0 1 {name=l27 lab=NS1}
C {devices/lab_pin.sym} 20 480 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=MN4 L=0.15 W=1.0 nf=1 mult=1 ad=0.15 pd=1.3 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of two into one NAND4 gate} 1520 468 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l29 lab=NS1}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l30 lab=CS1}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {on while idle, SO is low} 120 628 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 610 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 640 0 0 {name=l34 lab=SO2}
C {devices/lab_pin.sym} 20 670 0 1 {name=l35 lab=N2}
C {devices/lab_pin.sym} 20 640 0 1 {name=l36 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {CS is static, and both ends sit at VDD while idle} 1520 628 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 610 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l38 lab=CS2}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l39 lab=N2}
C {devices/lab_pin.sym} 1420 640 0 1 {name=l40 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN5 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.15 ps=1.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {SO next to the output because it comes last} 120 788 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 770 0 1 {name=l41 lab=N2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l42 lab=SO2}
C {devices/lab_pin.sym} 20 830 0 1 {name=l43 lab=NS2}
C {devices/lab_pin.sym} 20 800 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MN6 L=0.15 W=1.0 nf=1 mult=1 ad=0.15 pd=1.3 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of two into one NAND4 gate} 1520 788 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l45 lab=NS2}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l46 lab=CS2}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MP7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {on while idle, SO is low} 120 948 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 930 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -20 960 0 0 {name=l50 lab=SO3}
C {devices/lab_pin.sym} 20 990 0 1 {name=l51 lab=N3}
C {devices/lab_pin.sym} 20 960 0 1 {name=l52 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 1400 960 0 0 {name=MP8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {CS is static, and both ends sit at VDD while idle} 1520 948 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l54 lab=CS3}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l55 lab=N3}
C {devices/lab_pin.sym} 1420 960 0 1 {name=l56 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MN7 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.15 ps=1.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {SO next to the output because it comes last} 120 1108 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l57 lab=N3}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l58 lab=SO3}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l59 lab=NS3}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1120 0 0 {name=MN8 L=0.15 W=1.0 nf=1 mult=1 ad=0.15 pd=1.3 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of two into one NAND4 gate} 1520 1108 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1090 0 1 {name=l61 lab=NS3}
C {devices/lab_pin.sym} 1380 1120 0 0 {name=l62 lab=CS3}
C {devices/lab_pin.sym} 1420 1150 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1420 1120 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1280 0 0 {name=MP9 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off while idle, 1.5x W, alone pulls X up in a read of 0} 120 1268 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l66 lab=N0}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l67 lab=X}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l68 lab=VNW}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 1280 0 0 {name=MP10 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off while idle, 1.5x W, alone pulls X up in a read of 0} 1520 1268 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1380 1280 0 0 {name=l70 lab=N1}
C {devices/lab_pin.sym} 1420 1310 0 1 {name=l71 lab=X}
C {devices/lab_pin.sym} 1420 1280 0 1 {name=l72 lab=VNW}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1440 0 0 {name=MP11 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off while idle, 1.5x W, alone pulls X up in a read of 0} 120 1428 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l74 lab=N2}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l75 lab=X}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l76 lab=VNW}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 1440 0 0 {name=MP12 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt: off while idle, 1.5x W, alone pulls X up in a read of 0} 1520 1428 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1410 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1380 1440 0 0 {name=l78 lab=N3}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l79 lab=X}
C {devices/lab_pin.sym} 1420 1440 0 1 {name=l80 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MN9 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.15 ps=1.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of four, restores DOUT in the low phase} 120 1588 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l81 lab=X}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l82 lab=N0}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l83 lab=XS1}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=MN10 L=0.15 W=1.0 nf=1 mult=1 ad=0.15 pd=1.3 as=0.15 ps=1.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MN9} 1520 1588 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l85 lab=XS1}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l86 lab=N1}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l87 lab=XS2}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MN11 L=0.15 W=1.0 nf=1 mult=1 ad=0.15 pd=1.3 as=0.15 ps=1.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MN9} 120 1748 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l89 lab=XS2}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l90 lab=N2}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l91 lab=XS3}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1760 0 0 {name=MN12 L=0.15 W=1.0 nf=1 mult=1 ad=0.15 pd=1.3 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MN9} 1520 1748 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1730 0 1 {name=l93 lab=XS3}
C {devices/lab_pin.sym} 1380 1760 0 0 {name=l94 lab=N3}
C {devices/lab_pin.sym} 1420 1790 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1420 1760 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MP13 L=0.15 W=1.68 nf=1 mult=1 ad=0.252 pd=1.98 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pull-up, top: SLEEP is static, as in the sense stage} 120 1908 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l98 lab=SLEEP}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l99 lab=DMID}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l100 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1920 0 0 {name=MP14 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.252 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pull-up next to DOUT, as in the sense stage} 1520 1908 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1890 0 1 {name=l101 lab=DMID}
C {devices/lab_pin.sym} 1380 1920 0 0 {name=l102 lab=X}
C {devices/lab_pin.sym} 1420 1950 0 1 {name=l103 lab=DOUT}
C {devices/lab_pin.sym} 1420 1920 0 1 {name=l104 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MN13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast fall of DOUT into the flip-flop D pin and wire} 120 2068 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l105 lab=DOUT}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l106 lab=X}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2080 0 0 {name=MN14 L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds DOUT at 0 in sleep; L 1 so that it adds little leakage while awake} 1520 2068 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 2050 0 1 {name=l109 lab=DOUT}
C {devices/lab_pin.sym} 1380 2080 0 0 {name=l110 lab=SLEEP}
C {devices/lab_pin.sym} 1420 2110 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1420 2080 0 1 {name=l112 lab=VSS}
