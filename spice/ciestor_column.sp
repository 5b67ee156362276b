* ciestor_column

.subckt ciestor_column PCHB WCLK DIN BL BLB RBL DOUT VDD VSS

* bitline precharge and equaliser
xprecharge PCHB BL BLB VDD bl_precharge

* write stacks
xwrite WCLK DIN BL BLB VDD VSS write_driver

* read bitline precharge and half keeper
* The keeper gate is SO, so it lets go of RBL once a read of 0 has tripped the sense stage.
xkeeper PCHB SO RBL VDD rbl_keeper

* skewed sense stage and DOUT inverter
xsense RBL SO DOUT VDD VSS sense

.ends
