* The cells of bench access
* ciestor_array, extracted by Magic
.subckt ciestor_array_wires BL0 VSS
Cbl0 BL0 VSS 7f
.ends ciestor_array_wires
.subckt ciestor_array BL0 WL0 VDD VSS
xr0c0 BL0 WL0 VDD VSS bitcell
.ends ciestor_array
