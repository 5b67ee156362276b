* ciestor_column

* VDDP supplies the write driver and the sense stage, which sleep turns off. VDD supplies the
* precharge devices and the keeper, and every n-well.
.subckt ciestor_column PCHB WCLK DIN SLEEP BL BLB RBL DOUT VDDP VDD VSS

* bitline precharge and equaliser
xprecharge PCHB BL BLB VDD bl_precharge

* write stacks
xwrite WCLK DIN BL BLB VDDP VDD VSS write_driver

* read bitline precharge and half keeper
* The keeper gate is SO, so it lets go of RBL once a read of 0 has tripped the sense stage.
xkeeper PCHB SO RBL VDD rbl_keeper

* skewed sense stage and DOUT NOR2, which holds DOUT at 0 in sleep
xsense RBL SLEEP SO DOUT VDDP VDD VSS sense

.ends
