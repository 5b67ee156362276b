* The cells of bench access
* ciestor_array
.subckt bitcell BL WL VDD VSS
XN5 BL WL Q VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
.ends bitcell
.subckt ciestor_array BL0 WL0 VDD VSS
xr0c0 BL0 WL0 VDD VSS bitcell
.ends ciestor_array
