* Ciestor 16x16 SRAM macro

.include ciestor_decoder.sp
.include ciestor_column.sp

* Leave the array out of this file
* The sign-off supplies ciestor_array, extracted from its layout. ciestor_schematic.sp places the
* schematic copy with its estimated wires instead.

* Keep the supplies first. ngspice loses a port past the hundredth that is named like a
* .param, and the sign-off sets vdd.
.subckt ciestor_periphery VDD VSS SLEEP CLK WE RE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15

* Sleep header: the predecoders, row drivers, clock_gen, write drivers and sense stages run from
* VDDP, which SLEEP high turns off. The array, the precharge devices and keepers, and every n-well of
* the periphery stay on VDD.
xheader SLEEP VDD VDDP VSS sleep_header

* Clocks, in the corner between decoder and columns
xclock CLK WE RE PCHBF SLEEP PCHB WCLK RCLK VDDP VDD VSS clock_gen

* PCHB across the columns, 5 um of metal2 a column, and back from column 15
* Wire resistors are the kit's metal resistors, so that they follow its res corner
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
* return from column 15, 80 um of metal1
rpchbf PCHB15 PCHBF sky130_fd_pr__res_generic_m1 w=0.14u l=80u
cpchbf PCHBF VSS 9f

* WCLK up the decoder, 64 um of metal1
rwclkrows WCLK WCLKROWS sky130_fd_pr__res_generic_m1 w=0.14u l=64u
cwclkrows WCLKROWS VSS 7f

* WCLK across the write drivers
rwclk0 WCLK WCLK0 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk0 WCLK0 VSS 1f
rwclk1 WCLK0 WCLK1 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk1 WCLK1 VSS 1f
rwclk2 WCLK1 WCLK2 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk2 WCLK2 VSS 1f
rwclk3 WCLK2 WCLK3 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk3 WCLK3 VSS 1f
rwclk4 WCLK3 WCLK4 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk4 WCLK4 VSS 1f
rwclk5 WCLK4 WCLK5 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk5 WCLK5 VSS 1f
rwclk6 WCLK5 WCLK6 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk6 WCLK6 VSS 1f
rwclk7 WCLK6 WCLK7 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk7 WCLK7 VSS 1f
rwclk8 WCLK7 WCLK8 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk8 WCLK8 VSS 1f
rwclk9 WCLK8 WCLK9 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk9 WCLK9 VSS 1f
rwclk10 WCLK9 WCLK10 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk10 WCLK10 VSS 1f
rwclk11 WCLK10 WCLK11 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk11 WCLK11 VSS 1f
rwclk12 WCLK11 WCLK12 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk12 WCLK12 VSS 1f
rwclk13 WCLK12 WCLK13 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk13 WCLK13 VSS 1f
rwclk14 WCLK13 WCLK14 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk14 WCLK14 VSS 1f
rwclk15 WCLK14 WCLK15 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk15 WCLK15 VSS 1f

* RCLK up the decoder, 64 um of metal1
rrclkrows RCLK RCLKROWS sky130_fd_pr__res_generic_m1 w=0.14u l=64u
crclkrows RCLKROWS VSS 7f

* Row decoder, west of the array
xdecoder A0 A1 A2 A3 WCLKROWS RCLKROWS SLEEP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDDP VDD VSS ciestor_decoder

* Column periphery, south of the array
xcolumn0 PCHB0 WCLK0 DIN0 SLEEP BL0 BLB0 RBL0 DOUT0 VDDP VDD VSS ciestor_column
xcolumn1 PCHB1 WCLK1 DIN1 SLEEP BL1 BLB1 RBL1 DOUT1 VDDP VDD VSS ciestor_column
xcolumn2 PCHB2 WCLK2 DIN2 SLEEP BL2 BLB2 RBL2 DOUT2 VDDP VDD VSS ciestor_column
xcolumn3 PCHB3 WCLK3 DIN3 SLEEP BL3 BLB3 RBL3 DOUT3 VDDP VDD VSS ciestor_column
xcolumn4 PCHB4 WCLK4 DIN4 SLEEP BL4 BLB4 RBL4 DOUT4 VDDP VDD VSS ciestor_column
xcolumn5 PCHB5 WCLK5 DIN5 SLEEP BL5 BLB5 RBL5 DOUT5 VDDP VDD VSS ciestor_column
xcolumn6 PCHB6 WCLK6 DIN6 SLEEP BL6 BLB6 RBL6 DOUT6 VDDP VDD VSS ciestor_column
xcolumn7 PCHB7 WCLK7 DIN7 SLEEP BL7 BLB7 RBL7 DOUT7 VDDP VDD VSS ciestor_column
xcolumn8 PCHB8 WCLK8 DIN8 SLEEP BL8 BLB8 RBL8 DOUT8 VDDP VDD VSS ciestor_column
xcolumn9 PCHB9 WCLK9 DIN9 SLEEP BL9 BLB9 RBL9 DOUT9 VDDP VDD VSS ciestor_column
xcolumn10 PCHB10 WCLK10 DIN10 SLEEP BL10 BLB10 RBL10 DOUT10 VDDP VDD VSS ciestor_column
xcolumn11 PCHB11 WCLK11 DIN11 SLEEP BL11 BLB11 RBL11 DOUT11 VDDP VDD VSS ciestor_column
xcolumn12 PCHB12 WCLK12 DIN12 SLEEP BL12 BLB12 RBL12 DOUT12 VDDP VDD VSS ciestor_column
xcolumn13 PCHB13 WCLK13 DIN13 SLEEP BL13 BLB13 RBL13 DOUT13 VDDP VDD VSS ciestor_column
xcolumn14 PCHB14 WCLK14 DIN14 SLEEP BL14 BLB14 RBL14 DOUT14 VDDP VDD VSS ciestor_column
xcolumn15 PCHB15 WCLK15 DIN15 SLEEP BL15 BLB15 RBL15 DOUT15 VDDP VDD VSS ciestor_column

.ends ciestor_periphery

.subckt ciestor CLK WE RE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VSS SLEEP
xperiphery VDD VSS SLEEP CLK WE RE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 ciestor_periphery
xarray
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS ciestor_array
.ends ciestor
