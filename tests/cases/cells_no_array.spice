* The cells of bench access
.subckt bitcell BL WL VDD VSS
XN5 BL WL Q VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
.ends bitcell
