* Ciestor 64x4 SRAM macro

.include ciestor_decoder.sp
.include ciestor_column.sp

* Leave the array out of this file, as in the 16x16 macro

* Column with its sense output brought out for the mux
* The sense leaf's own DOUT stage stays in place and drives nothing here.
.subckt ciestor_column_so PCHB WCLK DIN SLEEP BL BLB RBL SO VDDP VDD VSS
xprecharge PCHB BL BLB VDD bl_precharge
xwrite WCLK DIN BL BLB VDDP VDD VSS write_driver
xkeeper PCHB SO RBL VDD rbl_keeper
xsense RBL SLEEP SO DOUT_UNUSED VDDP VDD VSS sense
.ends

* Keep the supplies first, as in the 16x16 periphery
.subckt ciestor_64x4_periphery VDD VSS SLEEP CLK WE RE A0 A1 A2 A3 A4 A5
+ DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15

* Sleep header and clocks, as in the 16x16 periphery
xheader SLEEP VDD VDDP VSS sleep_header
xclock CLK WE RE PCHBF SLEEP PCHB WCLK RCLK VDDP VDD VSS clock_gen

* PCHB across the columns, 5 um of metal2 a column, and back from column 15
rpchb0 PCHB PCHB0 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb0 PCHB0 VSS 1f
rpchb1 PCHB0 PCHB1 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb1 PCHB1 VSS 1f
rpchb2 PCHB1 PCHB2 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb2 PCHB2 VSS 1f
rpchb3 PCHB2 PCHB3 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb3 PCHB3 VSS 1f
rpchb4 PCHB3 PCHB4 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb4 PCHB4 VSS 1f
rpchb5 PCHB4 PCHB5 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb5 PCHB5 VSS 1f
rpchb6 PCHB5 PCHB6 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb6 PCHB6 VSS 1f
rpchb7 PCHB6 PCHB7 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb7 PCHB7 VSS 1f
rpchb8 PCHB7 PCHB8 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb8 PCHB8 VSS 1f
rpchb9 PCHB8 PCHB9 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb9 PCHB9 VSS 1f
rpchb10 PCHB9 PCHB10 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb10 PCHB10 VSS 1f
rpchb11 PCHB10 PCHB11 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb11 PCHB11 VSS 1f
rpchb12 PCHB11 PCHB12 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb12 PCHB12 VSS 1f
rpchb13 PCHB12 PCHB13 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb13 PCHB13 VSS 1f
rpchb14 PCHB13 PCHB14 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb14 PCHB14 VSS 1f
rpchb15 PCHB14 PCHB15 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb15 PCHB15 VSS 1f
rpchbf PCHB15 PCHBF sky130_fd_pr__res_generic_m1 w=0.14u l=80u
cpchbf PCHBF VSS 9f

* WCLK up the decoder, 64 um of metal1
rwclkrows WCLK WCLKROWS sky130_fd_pr__res_generic_m1 w=0.14u l=64u
cwclkrows WCLKROWS VSS 7f

* RCLK up the decoder, 64 um of metal1
rrclkrows RCLK RCLKROWS sky130_fd_pr__res_generic_m1 w=0.14u l=64u
crclkrows RCLKROWS VSS 7f

* Row decoder on A5:A2, west of the array
xdecoder A2 A3 A4 A5 WCLKROWS RCLKROWS SLEEP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDDP VDD VSS ciestor_decoder

* Way select on A1:A0, in the corner beside clock_gen
xselect A0 A1 CS0 CS1 CS2 CS3 VDDP VDD VSS predecoder

* Way gates beside the select, each on a WCLK of its own across the columns
xway0 WCLK CS0 WCLKS0 VDDP VDD VSS way_gate
xway1 WCLK CS1 WCLKS1 VDDP VDD VSS way_gate
xway2 WCLK CS2 WCLKS2 VDDP VDD VSS way_gate
xway3 WCLK CS3 WCLKS3 VDDP VDD VSS way_gate

* Each way's WCLK runs the whole row, 5 um of metal2 a column, to the write drivers of its four columns
rwclk0_0 WCLKS0 WCLK0_0 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk0_0 WCLK0_0 VSS 1f
rwclk0_1 WCLK0_0 WCLK0_1 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk0_1 WCLK0_1 VSS 1f
rwclk0_2 WCLK0_1 WCLK0_2 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk0_2 WCLK0_2 VSS 1f
rwclk0_3 WCLK0_2 WCLK0_3 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk0_3 WCLK0_3 VSS 1f
rwclk0_4 WCLK0_3 WCLK0_4 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk0_4 WCLK0_4 VSS 1f
rwclk0_5 WCLK0_4 WCLK0_5 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk0_5 WCLK0_5 VSS 1f
rwclk0_6 WCLK0_5 WCLK0_6 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk0_6 WCLK0_6 VSS 1f
rwclk0_7 WCLK0_6 WCLK0_7 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk0_7 WCLK0_7 VSS 1f
rwclk0_8 WCLK0_7 WCLK0_8 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk0_8 WCLK0_8 VSS 1f
rwclk0_9 WCLK0_8 WCLK0_9 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk0_9 WCLK0_9 VSS 1f
rwclk0_10 WCLK0_9 WCLK0_10 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk0_10 WCLK0_10 VSS 1f
rwclk0_11 WCLK0_10 WCLK0_11 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk0_11 WCLK0_11 VSS 1f
rwclk0_12 WCLK0_11 WCLK0_12 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk0_12 WCLK0_12 VSS 1f
rwclk0_13 WCLK0_12 WCLK0_13 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk0_13 WCLK0_13 VSS 1f
rwclk0_14 WCLK0_13 WCLK0_14 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk0_14 WCLK0_14 VSS 1f
rwclk0_15 WCLK0_14 WCLK0_15 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk0_15 WCLK0_15 VSS 1f

rwclk1_0 WCLKS1 WCLK1_0 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk1_0 WCLK1_0 VSS 1f
rwclk1_1 WCLK1_0 WCLK1_1 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk1_1 WCLK1_1 VSS 1f
rwclk1_2 WCLK1_1 WCLK1_2 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk1_2 WCLK1_2 VSS 1f
rwclk1_3 WCLK1_2 WCLK1_3 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk1_3 WCLK1_3 VSS 1f
rwclk1_4 WCLK1_3 WCLK1_4 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk1_4 WCLK1_4 VSS 1f
rwclk1_5 WCLK1_4 WCLK1_5 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk1_5 WCLK1_5 VSS 1f
rwclk1_6 WCLK1_5 WCLK1_6 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk1_6 WCLK1_6 VSS 1f
rwclk1_7 WCLK1_6 WCLK1_7 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk1_7 WCLK1_7 VSS 1f
rwclk1_8 WCLK1_7 WCLK1_8 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk1_8 WCLK1_8 VSS 1f
rwclk1_9 WCLK1_8 WCLK1_9 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk1_9 WCLK1_9 VSS 1f
rwclk1_10 WCLK1_9 WCLK1_10 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk1_10 WCLK1_10 VSS 1f
rwclk1_11 WCLK1_10 WCLK1_11 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk1_11 WCLK1_11 VSS 1f
rwclk1_12 WCLK1_11 WCLK1_12 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk1_12 WCLK1_12 VSS 1f
rwclk1_13 WCLK1_12 WCLK1_13 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk1_13 WCLK1_13 VSS 1f
rwclk1_14 WCLK1_13 WCLK1_14 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk1_14 WCLK1_14 VSS 1f
rwclk1_15 WCLK1_14 WCLK1_15 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk1_15 WCLK1_15 VSS 1f

rwclk2_0 WCLKS2 WCLK2_0 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk2_0 WCLK2_0 VSS 1f
rwclk2_1 WCLK2_0 WCLK2_1 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk2_1 WCLK2_1 VSS 1f
rwclk2_2 WCLK2_1 WCLK2_2 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk2_2 WCLK2_2 VSS 1f
rwclk2_3 WCLK2_2 WCLK2_3 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk2_3 WCLK2_3 VSS 1f
rwclk2_4 WCLK2_3 WCLK2_4 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk2_4 WCLK2_4 VSS 1f
rwclk2_5 WCLK2_4 WCLK2_5 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk2_5 WCLK2_5 VSS 1f
rwclk2_6 WCLK2_5 WCLK2_6 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk2_6 WCLK2_6 VSS 1f
rwclk2_7 WCLK2_6 WCLK2_7 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk2_7 WCLK2_7 VSS 1f
rwclk2_8 WCLK2_7 WCLK2_8 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk2_8 WCLK2_8 VSS 1f
rwclk2_9 WCLK2_8 WCLK2_9 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk2_9 WCLK2_9 VSS 1f
rwclk2_10 WCLK2_9 WCLK2_10 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk2_10 WCLK2_10 VSS 1f
rwclk2_11 WCLK2_10 WCLK2_11 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk2_11 WCLK2_11 VSS 1f
rwclk2_12 WCLK2_11 WCLK2_12 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk2_12 WCLK2_12 VSS 1f
rwclk2_13 WCLK2_12 WCLK2_13 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk2_13 WCLK2_13 VSS 1f
rwclk2_14 WCLK2_13 WCLK2_14 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk2_14 WCLK2_14 VSS 1f
rwclk2_15 WCLK2_14 WCLK2_15 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk2_15 WCLK2_15 VSS 1f

rwclk3_0 WCLKS3 WCLK3_0 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk3_0 WCLK3_0 VSS 1f
rwclk3_1 WCLK3_0 WCLK3_1 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk3_1 WCLK3_1 VSS 1f
rwclk3_2 WCLK3_1 WCLK3_2 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk3_2 WCLK3_2 VSS 1f
rwclk3_3 WCLK3_2 WCLK3_3 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk3_3 WCLK3_3 VSS 1f
rwclk3_4 WCLK3_3 WCLK3_4 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk3_4 WCLK3_4 VSS 1f
rwclk3_5 WCLK3_4 WCLK3_5 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk3_5 WCLK3_5 VSS 1f
rwclk3_6 WCLK3_5 WCLK3_6 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk3_6 WCLK3_6 VSS 1f
rwclk3_7 WCLK3_6 WCLK3_7 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk3_7 WCLK3_7 VSS 1f
rwclk3_8 WCLK3_7 WCLK3_8 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk3_8 WCLK3_8 VSS 1f
rwclk3_9 WCLK3_8 WCLK3_9 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk3_9 WCLK3_9 VSS 1f
rwclk3_10 WCLK3_9 WCLK3_10 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk3_10 WCLK3_10 VSS 1f
rwclk3_11 WCLK3_10 WCLK3_11 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk3_11 WCLK3_11 VSS 1f
rwclk3_12 WCLK3_11 WCLK3_12 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk3_12 WCLK3_12 VSS 1f
rwclk3_13 WCLK3_12 WCLK3_13 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk3_13 WCLK3_13 VSS 1f
rwclk3_14 WCLK3_13 WCLK3_14 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk3_14 WCLK3_14 VSS 1f
rwclk3_15 WCLK3_14 WCLK3_15 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk3_15 WCLK3_15 VSS 1f

* Way selects across the mux strip, 20 um of metal2 a mux
rcs0_0 CS0 CS0_0 sky130_fd_pr__res_generic_m2 w=0.14u l=20u
ccs0_0 CS0_0 VSS 3f
rcs0_1 CS0_0 CS0_1 sky130_fd_pr__res_generic_m2 w=0.14u l=20u
ccs0_1 CS0_1 VSS 3f
rcs0_2 CS0_1 CS0_2 sky130_fd_pr__res_generic_m2 w=0.14u l=20u
ccs0_2 CS0_2 VSS 3f
rcs0_3 CS0_2 CS0_3 sky130_fd_pr__res_generic_m2 w=0.14u l=20u
ccs0_3 CS0_3 VSS 3f
rcs1_0 CS1 CS1_0 sky130_fd_pr__res_generic_m2 w=0.14u l=20u
ccs1_0 CS1_0 VSS 3f
rcs1_1 CS1_0 CS1_1 sky130_fd_pr__res_generic_m2 w=0.14u l=20u
ccs1_1 CS1_1 VSS 3f
rcs1_2 CS1_1 CS1_2 sky130_fd_pr__res_generic_m2 w=0.14u l=20u
ccs1_2 CS1_2 VSS 3f
rcs1_3 CS1_2 CS1_3 sky130_fd_pr__res_generic_m2 w=0.14u l=20u
ccs1_3 CS1_3 VSS 3f
rcs2_0 CS2 CS2_0 sky130_fd_pr__res_generic_m2 w=0.14u l=20u
ccs2_0 CS2_0 VSS 3f
rcs2_1 CS2_0 CS2_1 sky130_fd_pr__res_generic_m2 w=0.14u l=20u
ccs2_1 CS2_1 VSS 3f
rcs2_2 CS2_1 CS2_2 sky130_fd_pr__res_generic_m2 w=0.14u l=20u
ccs2_2 CS2_2 VSS 3f
rcs2_3 CS2_2 CS2_3 sky130_fd_pr__res_generic_m2 w=0.14u l=20u
ccs2_3 CS2_3 VSS 3f
rcs3_0 CS3 CS3_0 sky130_fd_pr__res_generic_m2 w=0.14u l=20u
ccs3_0 CS3_0 VSS 3f
rcs3_1 CS3_0 CS3_1 sky130_fd_pr__res_generic_m2 w=0.14u l=20u
ccs3_1 CS3_1 VSS 3f
rcs3_2 CS3_1 CS3_2 sky130_fd_pr__res_generic_m2 w=0.14u l=20u
ccs3_2 CS3_2 VSS 3f
rcs3_3 CS3_2 CS3_3 sky130_fd_pr__res_generic_m2 w=0.14u l=20u
ccs3_3 CS3_3 VSS 3f

* Column periphery, south of the array: column c holds bit c div 4 of way c mod 4
xcolumn0 PCHB0 WCLK0_0 DIN0 SLEEP BL0 BLB0 RBL0 SO0 VDDP VDD VSS ciestor_column_so
xcolumn1 PCHB1 WCLK1_1 DIN0 SLEEP BL1 BLB1 RBL1 SO1 VDDP VDD VSS ciestor_column_so
xcolumn2 PCHB2 WCLK2_2 DIN0 SLEEP BL2 BLB2 RBL2 SO2 VDDP VDD VSS ciestor_column_so
xcolumn3 PCHB3 WCLK3_3 DIN0 SLEEP BL3 BLB3 RBL3 SO3 VDDP VDD VSS ciestor_column_so
xcolumn4 PCHB4 WCLK0_4 DIN1 SLEEP BL4 BLB4 RBL4 SO4 VDDP VDD VSS ciestor_column_so
xcolumn5 PCHB5 WCLK1_5 DIN1 SLEEP BL5 BLB5 RBL5 SO5 VDDP VDD VSS ciestor_column_so
xcolumn6 PCHB6 WCLK2_6 DIN1 SLEEP BL6 BLB6 RBL6 SO6 VDDP VDD VSS ciestor_column_so
xcolumn7 PCHB7 WCLK3_7 DIN1 SLEEP BL7 BLB7 RBL7 SO7 VDDP VDD VSS ciestor_column_so
xcolumn8 PCHB8 WCLK0_8 DIN2 SLEEP BL8 BLB8 RBL8 SO8 VDDP VDD VSS ciestor_column_so
xcolumn9 PCHB9 WCLK1_9 DIN2 SLEEP BL9 BLB9 RBL9 SO9 VDDP VDD VSS ciestor_column_so
xcolumn10 PCHB10 WCLK2_10 DIN2 SLEEP BL10 BLB10 RBL10 SO10 VDDP VDD VSS ciestor_column_so
xcolumn11 PCHB11 WCLK3_11 DIN2 SLEEP BL11 BLB11 RBL11 SO11 VDDP VDD VSS ciestor_column_so
xcolumn12 PCHB12 WCLK0_12 DIN3 SLEEP BL12 BLB12 RBL12 SO12 VDDP VDD VSS ciestor_column_so
xcolumn13 PCHB13 WCLK1_13 DIN3 SLEEP BL13 BLB13 RBL13 SO13 VDDP VDD VSS ciestor_column_so
xcolumn14 PCHB14 WCLK2_14 DIN3 SLEEP BL14 BLB14 RBL14 SO14 VDDP VDD VSS ciestor_column_so
xcolumn15 PCHB15 WCLK3_15 DIN3 SLEEP BL15 BLB15 RBL15 SO15 VDDP VDD VSS ciestor_column_so

* One 4:1 mux a bit, under its four columns
xmux0 SO0 SO1 SO2 SO3 CS0_0 CS1_0 CS2_0 CS3_0 SLEEP DOUT0 VDDP VDD VSS column_mux
xmux1 SO4 SO5 SO6 SO7 CS0_1 CS1_1 CS2_1 CS3_1 SLEEP DOUT1 VDDP VDD VSS column_mux
xmux2 SO8 SO9 SO10 SO11 CS0_2 CS1_2 CS2_2 CS3_2 SLEEP DOUT2 VDDP VDD VSS column_mux
xmux3 SO12 SO13 SO14 SO15 CS0_3 CS1_3 CS2_3 CS3_3 SLEEP DOUT3 VDDP VDD VSS column_mux

.ends ciestor_64x4_periphery

.subckt ciestor_64x4 CLK WE RE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3
+ VDD VSS SLEEP
xperiphery VDD VSS SLEEP CLK WE RE A0 A1 A2 A3 A4 A5
+ DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 ciestor_64x4_periphery
xarray
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS ciestor_array
.ends ciestor_64x4
