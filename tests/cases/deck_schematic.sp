Ciestor access at row 15 with the schematic array
.subckt ciestor_array BL0 VDD VSS
xr0c0 BL0 VDD VSS bitcell
.ends
.end
