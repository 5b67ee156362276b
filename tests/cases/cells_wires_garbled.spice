* The cells of bench model_sense, one capacitor value cut short
* ciestor_array, extracted by Magic
.subckt ciestor_array RBL15 RWL15 VDD VSS
Cw0 RBL15 VSS 1.0e-1x
Cw3 RWL15 VSS 1.7e-14
.ends ciestor_array
