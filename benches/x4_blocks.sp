* ciestor 64 x 4 leaf cells

* feed the supply
vdd VDD 0 {vdd}
vss VSS 0 0
.csparam vsupply={vdd}
.option gmin=1e-16

* feed the gates from VDDP through the sleep header, with the n-wells on VDD
* SLEEP rises once, at 300 ns, after the idle window.
vsleep SLEEP_IN 0 pwl(0 0 300n 0 300.1n {vdd})
xsleep SLEEP_IN VSS VSS VDD VDD SLEEP sky130_fd_sc_hd__buf_2
xheader SLEEP VDD VDDP VSS sleep_header

* make the bench clock, 50 MHz, low phase first
* The clock stops after cycle 12, so that the idle window sees CLK low.
vclk CLK 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0 150n 0 150.1n {vdd} 160n {vdd} 160.1n 0 170n 0 170.1n {vdd} 180n {vdd} 180.1n 0 190n 0 190.1n {vdd} 200n {vdd} 200.1n 0 210n 0 210.1n {vdd} 220n {vdd} 220.1n 0 230n 0 230.1n {vdd} 240n {vdd} 240.1n 0 250n 0 250.1n {vdd} 260n {vdd} 260.1n 0)

* drive the inputs in the middle of each low phase
* Cycle 0 idles, cycles 1 to 4 write ways 0 to 3 with DIN 0, 1, 0, 1, cycles 5 to 12 read each way
* as 0 and then as 1, and cycle 13 moves A back to 0 and idles until SLEEP rises.
va0 A0_IN 0 pwl(0 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0 85n 0 85.1n {vdd} 105n {vdd} 105.1n 0 145n 0 145.1n {vdd} 185n {vdd} 185.1n 0 225n 0 225.1n {vdd} 265n {vdd} 265.1n 0)
va1 A1_IN 0 pwl(0 0 65n 0 65.1n {vdd} 105n {vdd} 105.1n 0 185n 0 185.1n {vdd} 265n {vdd} 265.1n 0)
vwe WE_IN 0 pwl(0 0 25n 0 25.1n {vdd} 105n {vdd} 105.1n 0)
vre RE_IN 0 pwl(0 0 105n 0 105.1n {vdd} 265n {vdd} 265.1n 0)
vdin DIN_IN 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0 85n 0 85.1n {vdd})
xa0 A0_IN VSS VSS VDD VDD A0 sky130_fd_sc_hd__buf_1
xa1 A1_IN VSS VSS VDD VDD A1 sky130_fd_sc_hd__buf_1
xwe WE_IN VSS VSS VDD VDD WE sky130_fd_sc_hd__buf_1
xre RE_IN VSS VSS VDD VDD RE sky130_fd_sc_hd__buf_1
xdin DIN_IN VSS VSS VDD VDD DIN sky130_fd_sc_hd__buf_4

* decode the way
xpredecode A0 A1 CS0 CS1 CS2 CS3 VDDP VDD VSS predecoder
* Each CS line runs 80 um across the strip to its way gate and four column muxes.
ccs0 CS0 VSS 22f
ccs1 CS1 VSS 22f
ccs2 CS2 VSS 22f
ccs3 CS3 VSS 22f

* make the clocks as in the macro
xclock CLK WE RE PCHBF SLEEP PCHB WCLK RCLK VDDP VDD VSS clock_gen
cpchb PCHB VSS 40f $ PCHB wire and the keepers of the other 12 columns
rpchbf PCHB PCHBF sky130_fd_pr__res_generic_m1 w=0.14u l=160u
cpchbf PCHBF VSS 9f
crclk RCLK VSS 55f $ RCLK up the decoder and 16 row gates

* drive row 15 from WCLK at the top of the decoder, with the gates of the other 15 rows
rwclkrows WCLK WCLKROWS sky130_fd_pr__res_generic_m1 w=0.14u l=64u
cwclkrows WCLKROWS VSS 52f $ 7 fF of wire and 15 rows at 3 fF
xrow VDDP VDDP WCLKROWS VSS SLEEP WL RWL VDDP VDD VSS row_driver
cwl WL VSS 21f $ 12 cells and the wire

* gate WCLK by way beside clock_gen
xway0 WCLK CS0 WCLKS0 VDDP VDD VSS way_gate
xway1 WCLK CS1 WCLKS1 VDDP VDD VSS way_gate
xway2 WCLK CS2 WCLKS2 VDDP VDD VSS way_gate
xway3 WCLK CS3 WCLKS3 VDDP VDD VSS way_gate

* run each WCLKS across the 16 columns, 5 um of metal2 a column
rwclks0_0 WCLKS0 WCLKS0_0 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks0_0 WCLKS0_0 VSS 1f
rwclks0_1 WCLKS0_0 WCLKS0_1 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks0_1 WCLKS0_1 VSS 1f
rwclks0_2 WCLKS0_1 WCLKS0_2 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks0_2 WCLKS0_2 VSS 1f
rwclks0_3 WCLKS0_2 WCLKS0_3 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks0_3 WCLKS0_3 VSS 1f
rwclks0_4 WCLKS0_3 WCLKS0_4 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks0_4 WCLKS0_4 VSS 1f
rwclks0_5 WCLKS0_4 WCLKS0_5 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks0_5 WCLKS0_5 VSS 1f
rwclks0_6 WCLKS0_5 WCLKS0_6 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks0_6 WCLKS0_6 VSS 1f
rwclks0_7 WCLKS0_6 WCLKS0_7 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks0_7 WCLKS0_7 VSS 1f
rwclks0_8 WCLKS0_7 WCLKS0_8 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks0_8 WCLKS0_8 VSS 1f
rwclks0_9 WCLKS0_8 WCLKS0_9 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks0_9 WCLKS0_9 VSS 1f
rwclks0_10 WCLKS0_9 WCLKS0_10 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks0_10 WCLKS0_10 VSS 1f
rwclks0_11 WCLKS0_10 WCLKS0_11 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks0_11 WCLKS0_11 VSS 1f
rwclks0_12 WCLKS0_11 WCLKS0_12 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks0_12 WCLKS0_12 VSS 1f
rwclks0_13 WCLKS0_12 WCLKS0_13 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks0_13 WCLKS0_13 VSS 1f
rwclks0_14 WCLKS0_13 WCLKS0_14 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks0_14 WCLKS0_14 VSS 1f
rwclks0_15 WCLKS0_14 WCLKS0_15 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks0_15 WCLKS0_15 VSS 1f
rwclks1_0 WCLKS1 WCLKS1_0 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks1_0 WCLKS1_0 VSS 1f
rwclks1_1 WCLKS1_0 WCLKS1_1 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks1_1 WCLKS1_1 VSS 1f
rwclks1_2 WCLKS1_1 WCLKS1_2 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks1_2 WCLKS1_2 VSS 1f
rwclks1_3 WCLKS1_2 WCLKS1_3 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks1_3 WCLKS1_3 VSS 1f
rwclks1_4 WCLKS1_3 WCLKS1_4 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks1_4 WCLKS1_4 VSS 1f
rwclks1_5 WCLKS1_4 WCLKS1_5 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks1_5 WCLKS1_5 VSS 1f
rwclks1_6 WCLKS1_5 WCLKS1_6 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks1_6 WCLKS1_6 VSS 1f
rwclks1_7 WCLKS1_6 WCLKS1_7 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks1_7 WCLKS1_7 VSS 1f
rwclks1_8 WCLKS1_7 WCLKS1_8 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks1_8 WCLKS1_8 VSS 1f
rwclks1_9 WCLKS1_8 WCLKS1_9 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks1_9 WCLKS1_9 VSS 1f
rwclks1_10 WCLKS1_9 WCLKS1_10 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks1_10 WCLKS1_10 VSS 1f
rwclks1_11 WCLKS1_10 WCLKS1_11 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks1_11 WCLKS1_11 VSS 1f
rwclks1_12 WCLKS1_11 WCLKS1_12 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks1_12 WCLKS1_12 VSS 1f
rwclks1_13 WCLKS1_12 WCLKS1_13 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks1_13 WCLKS1_13 VSS 1f
rwclks1_14 WCLKS1_13 WCLKS1_14 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks1_14 WCLKS1_14 VSS 1f
rwclks1_15 WCLKS1_14 WCLKS1_15 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks1_15 WCLKS1_15 VSS 1f
rwclks2_0 WCLKS2 WCLKS2_0 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks2_0 WCLKS2_0 VSS 1f
rwclks2_1 WCLKS2_0 WCLKS2_1 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks2_1 WCLKS2_1 VSS 1f
rwclks2_2 WCLKS2_1 WCLKS2_2 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks2_2 WCLKS2_2 VSS 1f
rwclks2_3 WCLKS2_2 WCLKS2_3 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks2_3 WCLKS2_3 VSS 1f
rwclks2_4 WCLKS2_3 WCLKS2_4 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks2_4 WCLKS2_4 VSS 1f
rwclks2_5 WCLKS2_4 WCLKS2_5 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks2_5 WCLKS2_5 VSS 1f
rwclks2_6 WCLKS2_5 WCLKS2_6 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks2_6 WCLKS2_6 VSS 1f
rwclks2_7 WCLKS2_6 WCLKS2_7 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks2_7 WCLKS2_7 VSS 1f
rwclks2_8 WCLKS2_7 WCLKS2_8 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks2_8 WCLKS2_8 VSS 1f
rwclks2_9 WCLKS2_8 WCLKS2_9 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks2_9 WCLKS2_9 VSS 1f
rwclks2_10 WCLKS2_9 WCLKS2_10 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks2_10 WCLKS2_10 VSS 1f
rwclks2_11 WCLKS2_10 WCLKS2_11 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks2_11 WCLKS2_11 VSS 1f
rwclks2_12 WCLKS2_11 WCLKS2_12 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks2_12 WCLKS2_12 VSS 1f
rwclks2_13 WCLKS2_12 WCLKS2_13 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks2_13 WCLKS2_13 VSS 1f
rwclks2_14 WCLKS2_13 WCLKS2_14 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks2_14 WCLKS2_14 VSS 1f
rwclks2_15 WCLKS2_14 WCLKS2_15 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks2_15 WCLKS2_15 VSS 1f
rwclks3_0 WCLKS3 WCLKS3_0 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks3_0 WCLKS3_0 VSS 1f
rwclks3_1 WCLKS3_0 WCLKS3_1 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks3_1 WCLKS3_1 VSS 1f
rwclks3_2 WCLKS3_1 WCLKS3_2 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks3_2 WCLKS3_2 VSS 1f
rwclks3_3 WCLKS3_2 WCLKS3_3 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks3_3 WCLKS3_3 VSS 1f
rwclks3_4 WCLKS3_3 WCLKS3_4 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks3_4 WCLKS3_4 VSS 1f
rwclks3_5 WCLKS3_4 WCLKS3_5 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks3_5 WCLKS3_5 VSS 1f
rwclks3_6 WCLKS3_5 WCLKS3_6 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks3_6 WCLKS3_6 VSS 1f
rwclks3_7 WCLKS3_6 WCLKS3_7 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks3_7 WCLKS3_7 VSS 1f
rwclks3_8 WCLKS3_7 WCLKS3_8 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks3_8 WCLKS3_8 VSS 1f
rwclks3_9 WCLKS3_8 WCLKS3_9 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks3_9 WCLKS3_9 VSS 1f
rwclks3_10 WCLKS3_9 WCLKS3_10 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks3_10 WCLKS3_10 VSS 1f
rwclks3_11 WCLKS3_10 WCLKS3_11 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks3_11 WCLKS3_11 VSS 1f
rwclks3_12 WCLKS3_11 WCLKS3_12 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks3_12 WCLKS3_12 VSS 1f
rwclks3_13 WCLKS3_12 WCLKS3_13 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks3_13 WCLKS3_13 VSS 1f
rwclks3_14 WCLKS3_13 WCLKS3_14 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks3_14 WCLKS3_14 VSS 1f
rwclks3_15 WCLKS3_14 WCLKS3_15 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclks3_15 WCLKS3_15 VSS 1f

* place the write driver and precharge of every column on the WCLKS of its way, c mod 4
xwrite0 WCLKS0_0 DIN BL0 BLB0 VDDP VDD VSS write_driver
xprecharge0 PCHB BL0 BLB0 VDD bl_precharge
cbl0 BL0 VSS 20f
cblb0 BLB0 VSS 20f
xwrite1 WCLKS1_1 DIN BL1 BLB1 VDDP VDD VSS write_driver
xprecharge1 PCHB BL1 BLB1 VDD bl_precharge
cbl1 BL1 VSS 20f
cblb1 BLB1 VSS 20f
xwrite2 WCLKS2_2 DIN BL2 BLB2 VDDP VDD VSS write_driver
xprecharge2 PCHB BL2 BLB2 VDD bl_precharge
cbl2 BL2 VSS 20f
cblb2 BLB2 VSS 20f
xwrite3 WCLKS3_3 DIN BL3 BLB3 VDDP VDD VSS write_driver
xprecharge3 PCHB BL3 BLB3 VDD bl_precharge
cbl3 BL3 VSS 20f
cblb3 BLB3 VSS 20f
xwrite4 WCLKS0_4 DIN BL4 BLB4 VDDP VDD VSS write_driver
xprecharge4 PCHB BL4 BLB4 VDD bl_precharge
cbl4 BL4 VSS 20f
cblb4 BLB4 VSS 20f
xwrite5 WCLKS1_5 DIN BL5 BLB5 VDDP VDD VSS write_driver
xprecharge5 PCHB BL5 BLB5 VDD bl_precharge
cbl5 BL5 VSS 20f
cblb5 BLB5 VSS 20f
xwrite6 WCLKS2_6 DIN BL6 BLB6 VDDP VDD VSS write_driver
xprecharge6 PCHB BL6 BLB6 VDD bl_precharge
cbl6 BL6 VSS 20f
cblb6 BLB6 VSS 20f
xwrite7 WCLKS3_7 DIN BL7 BLB7 VDDP VDD VSS write_driver
xprecharge7 PCHB BL7 BLB7 VDD bl_precharge
cbl7 BL7 VSS 20f
cblb7 BLB7 VSS 20f
xwrite8 WCLKS0_8 DIN BL8 BLB8 VDDP VDD VSS write_driver
xprecharge8 PCHB BL8 BLB8 VDD bl_precharge
cbl8 BL8 VSS 20f
cblb8 BLB8 VSS 20f
xwrite9 WCLKS1_9 DIN BL9 BLB9 VDDP VDD VSS write_driver
xprecharge9 PCHB BL9 BLB9 VDD bl_precharge
cbl9 BL9 VSS 20f
cblb9 BLB9 VSS 20f
xwrite10 WCLKS2_10 DIN BL10 BLB10 VDDP VDD VSS write_driver
xprecharge10 PCHB BL10 BLB10 VDD bl_precharge
cbl10 BL10 VSS 20f
cblb10 BLB10 VSS 20f
xwrite11 WCLKS3_11 DIN BL11 BLB11 VDDP VDD VSS write_driver
xprecharge11 PCHB BL11 BLB11 VDD bl_precharge
cbl11 BL11 VSS 20f
cblb11 BLB11 VSS 20f
xwrite12 WCLKS0_12 DIN BL12 BLB12 VDDP VDD VSS write_driver
xprecharge12 PCHB BL12 BLB12 VDD bl_precharge
cbl12 BL12 VSS 20f
cblb12 BLB12 VSS 20f
xwrite13 WCLKS1_13 DIN BL13 BLB13 VDDP VDD VSS write_driver
xprecharge13 PCHB BL13 BLB13 VDD bl_precharge
cbl13 BL13 VSS 20f
cblb13 BLB13 VSS 20f
xwrite14 WCLKS2_14 DIN BL14 BLB14 VDDP VDD VSS write_driver
xprecharge14 PCHB BL14 BLB14 VDD bl_precharge
cbl14 BL14 VSS 20f
cblb14 BLB14 VSS 20f
xwrite15 WCLKS3_15 DIN BL15 BLB15 VDDP VDD VSS write_driver
xprecharge15 PCHB BL15 BLB15 VDD bl_precharge
cbl15 BL15 VSS 20f
cblb15 BLB15 VSS 20f

* place a cell of row 15 at the far column of each way, columns 12 to 15
* Each is half-selected while the other ways are written.
xcell0 BL12 BLB12 VDD WL VSS VDD VSS bitcell
xcell1 BL13 BLB13 VDD WL VSS VDD VSS bitcell
xcell2 BL14 BLB14 VDD WL VSS VDD VSS bitcell
xcell3 BL15 BLB15 VDD WL VSS VDD VSS bitcell

* build the 16 x 16 write path beside it as the reference, clock_gen driving all 16 write drivers
xclockref CLK WE RE PCHBFREF SLEEP PCHBREF WCLKREF RCLKREF VDDP VDD VSS clock_gen
cpchbref PCHBREF VSS 40f
rpchbfref PCHBREF PCHBFREF sky130_fd_pr__res_generic_m1 w=0.14u l=160u
cpchbfref PCHBFREF VSS 9f
crclkref RCLKREF VSS 55f
rwclkrowsref WCLKREF WCLKROWSREF sky130_fd_pr__res_generic_m1 w=0.14u l=64u
cwclkrowsref WCLKROWSREF VSS 52f
xrowref VDDP VDDP WCLKROWSREF VSS SLEEP WLREF RWLREF VDDP VDD VSS row_driver
cwlref WLREF VSS 26f $ 15 cells and the wire
rwclkref0 WCLKREF WCLKREF0 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclkref0 WCLKREF0 VSS 1f
rwclkref1 WCLKREF0 WCLKREF1 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclkref1 WCLKREF1 VSS 1f
rwclkref2 WCLKREF1 WCLKREF2 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclkref2 WCLKREF2 VSS 1f
rwclkref3 WCLKREF2 WCLKREF3 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclkref3 WCLKREF3 VSS 1f
rwclkref4 WCLKREF3 WCLKREF4 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclkref4 WCLKREF4 VSS 1f
rwclkref5 WCLKREF4 WCLKREF5 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclkref5 WCLKREF5 VSS 1f
rwclkref6 WCLKREF5 WCLKREF6 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclkref6 WCLKREF6 VSS 1f
rwclkref7 WCLKREF6 WCLKREF7 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclkref7 WCLKREF7 VSS 1f
rwclkref8 WCLKREF7 WCLKREF8 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclkref8 WCLKREF8 VSS 1f
rwclkref9 WCLKREF8 WCLKREF9 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclkref9 WCLKREF9 VSS 1f
rwclkref10 WCLKREF9 WCLKREF10 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclkref10 WCLKREF10 VSS 1f
rwclkref11 WCLKREF10 WCLKREF11 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclkref11 WCLKREF11 VSS 1f
rwclkref12 WCLKREF11 WCLKREF12 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclkref12 WCLKREF12 VSS 1f
rwclkref13 WCLKREF12 WCLKREF13 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclkref13 WCLKREF13 VSS 1f
rwclkref14 WCLKREF13 WCLKREF14 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclkref14 WCLKREF14 VSS 1f
rwclkref15 WCLKREF14 WCLKREF15 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclkref15 WCLKREF15 VSS 1f
xwriteref0 WCLKREF0 DIN BLREF0 BLBREF0 VDDP VDD VSS write_driver
xprechargeref0 PCHBREF BLREF0 BLBREF0 VDD bl_precharge
cblref0 BLREF0 VSS 20f
cblbref0 BLBREF0 VSS 20f
xwriteref1 WCLKREF1 DIN BLREF1 BLBREF1 VDDP VDD VSS write_driver
xprechargeref1 PCHBREF BLREF1 BLBREF1 VDD bl_precharge
cblref1 BLREF1 VSS 20f
cblbref1 BLBREF1 VSS 20f
xwriteref2 WCLKREF2 DIN BLREF2 BLBREF2 VDDP VDD VSS write_driver
xprechargeref2 PCHBREF BLREF2 BLBREF2 VDD bl_precharge
cblref2 BLREF2 VSS 20f
cblbref2 BLBREF2 VSS 20f
xwriteref3 WCLKREF3 DIN BLREF3 BLBREF3 VDDP VDD VSS write_driver
xprechargeref3 PCHBREF BLREF3 BLBREF3 VDD bl_precharge
cblref3 BLREF3 VSS 20f
cblbref3 BLBREF3 VSS 20f
xwriteref4 WCLKREF4 DIN BLREF4 BLBREF4 VDDP VDD VSS write_driver
xprechargeref4 PCHBREF BLREF4 BLBREF4 VDD bl_precharge
cblref4 BLREF4 VSS 20f
cblbref4 BLBREF4 VSS 20f
xwriteref5 WCLKREF5 DIN BLREF5 BLBREF5 VDDP VDD VSS write_driver
xprechargeref5 PCHBREF BLREF5 BLBREF5 VDD bl_precharge
cblref5 BLREF5 VSS 20f
cblbref5 BLBREF5 VSS 20f
xwriteref6 WCLKREF6 DIN BLREF6 BLBREF6 VDDP VDD VSS write_driver
xprechargeref6 PCHBREF BLREF6 BLBREF6 VDD bl_precharge
cblref6 BLREF6 VSS 20f
cblbref6 BLBREF6 VSS 20f
xwriteref7 WCLKREF7 DIN BLREF7 BLBREF7 VDDP VDD VSS write_driver
xprechargeref7 PCHBREF BLREF7 BLBREF7 VDD bl_precharge
cblref7 BLREF7 VSS 20f
cblbref7 BLBREF7 VSS 20f
xwriteref8 WCLKREF8 DIN BLREF8 BLBREF8 VDDP VDD VSS write_driver
xprechargeref8 PCHBREF BLREF8 BLBREF8 VDD bl_precharge
cblref8 BLREF8 VSS 20f
cblbref8 BLBREF8 VSS 20f
xwriteref9 WCLKREF9 DIN BLREF9 BLBREF9 VDDP VDD VSS write_driver
xprechargeref9 PCHBREF BLREF9 BLBREF9 VDD bl_precharge
cblref9 BLREF9 VSS 20f
cblbref9 BLBREF9 VSS 20f
xwriteref10 WCLKREF10 DIN BLREF10 BLBREF10 VDDP VDD VSS write_driver
xprechargeref10 PCHBREF BLREF10 BLBREF10 VDD bl_precharge
cblref10 BLREF10 VSS 20f
cblbref10 BLBREF10 VSS 20f
xwriteref11 WCLKREF11 DIN BLREF11 BLBREF11 VDDP VDD VSS write_driver
xprechargeref11 PCHBREF BLREF11 BLBREF11 VDD bl_precharge
cblref11 BLREF11 VSS 20f
cblbref11 BLBREF11 VSS 20f
xwriteref12 WCLKREF12 DIN BLREF12 BLBREF12 VDDP VDD VSS write_driver
xprechargeref12 PCHBREF BLREF12 BLBREF12 VDD bl_precharge
cblref12 BLREF12 VSS 20f
cblbref12 BLBREF12 VSS 20f
xwriteref13 WCLKREF13 DIN BLREF13 BLBREF13 VDDP VDD VSS write_driver
xprechargeref13 PCHBREF BLREF13 BLBREF13 VDD bl_precharge
cblref13 BLREF13 VSS 20f
cblbref13 BLBREF13 VSS 20f
xwriteref14 WCLKREF14 DIN BLREF14 BLBREF14 VDDP VDD VSS write_driver
xprechargeref14 PCHBREF BLREF14 BLBREF14 VDD bl_precharge
cblref14 BLREF14 VSS 20f
cblbref14 BLBREF14 VSS 20f
xwriteref15 WCLKREF15 DIN BLREF15 BLBREF15 VDDP VDD VSS write_driver
xprechargeref15 PCHBREF BLREF15 BLBREF15 VDD bl_precharge
cblref15 BLREF15 VSS 20f
cblbref15 BLBREF15 VSS 20f
xcellref BLREF15 BLBREF15 VDD WLREF VSS VDD VSS bitcell

* drive the read bitlines of bit 0, columns 0 to 3, as the cells would
* RBL falls over 1 ns from 0.6 ns after CLK rises and is precharged again after CLK falls. In each
* read the selected way reads the cycle's value and the other three read the opposite.
vrbl0 RBL0 0 pwl(0 {vdd} 110.6n {vdd} 111.6n 0 120.5n 0 121.5n {vdd} 170.6n {vdd} 171.6n 0 180.5n 0 181.5n {vdd} 210.6n {vdd} 211.6n 0 220.5n 0 221.5n {vdd} 250.6n {vdd} 251.6n 0 260.5n 0 261.5n {vdd})
vrbl1 RBL1 0 pwl(0 {vdd} 130.6n {vdd} 131.6n 0 140.5n 0 141.5n {vdd} 150.6n {vdd} 151.6n 0 160.5n 0 161.5n {vdd} 210.6n {vdd} 211.6n 0 220.5n 0 221.5n {vdd} 250.6n {vdd} 251.6n 0 260.5n 0 261.5n {vdd})
vrbl2 RBL2 0 pwl(0 {vdd} 130.6n {vdd} 131.6n 0 140.5n 0 141.5n {vdd} 170.6n {vdd} 171.6n 0 180.5n 0 181.5n {vdd} 190.6n {vdd} 191.6n 0 200.5n 0 201.5n {vdd} 250.6n {vdd} 251.6n 0 260.5n 0 261.5n {vdd})
vrbl3 RBL3 0 pwl(0 {vdd} 130.6n {vdd} 131.6n 0 140.5n 0 141.5n {vdd} 170.6n {vdd} 171.6n 0 180.5n 0 181.5n {vdd} 210.6n {vdd} 211.6n 0 220.5n 0 221.5n {vdd} 230.6n {vdd} 231.6n 0 240.5n 0 241.5n {vdd})

* sense the read bitlines and mux them onto DOUT
xkeeper0 PCHB SO0 RBL0 VDD rbl_keeper
xkeeper1 PCHB SO1 RBL1 VDD rbl_keeper
xkeeper2 PCHB SO2 RBL2 VDD rbl_keeper
xkeeper3 PCHB SO3 RBL3 VDD rbl_keeper
xsense0 RBL0 SLEEP SO0 SENSEDOUT0 VDDP VDD VSS sense
xsense1 RBL1 SLEEP SO1 SENSEDOUT1 VDDP VDD VSS sense
xsense2 RBL2 SLEEP SO2 SENSEDOUT2 VDDP VDD VSS sense
xsense3 RBL3 SLEEP SO3 SENSEDOUT3 VDDP VDD VSS sense
xmux SO0 SO1 SO2 SO3 CS0 CS1 CS2 CS3 SLEEP DOUT VDDP VDD VSS column_mux

* load DOUT with its wire and a flip-flop that captures on the falling clock edge
cdout DOUT VSS 5f
xclkb CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__inv_1
xcapture CLKB DOUT VSS VSS VDD VDD QOUT sky130_fd_sc_hd__dfxtp_1

* hold a copy of each new leaf idle on supplies of its own, with A at 0, WCLK and SO low
* The inputs are held through 300 ohm as in the leakage bench, and the supplies are ideal, so that
* no droop of VDDP reaches the current.
vidlepre IDLEPRE 0 {vdd}
vidleprew IDLEPREW 0 {vdd}
vidleway IDLEWAY 0 {vdd}
vidlewayw IDLEWAYW 0 {vdd}
vidlemux IDLEMUX 0 {vdd}
vidlemuxw IDLEMUXW 0 {vdd}
ridlea0 IDLEA0 VSS 300
ridlea1 IDLEA1 VSS 300
ridlewclk IDLEWCLK VSS 300
ridleso IDLESO VSS 300
ridlesleep IDLESLEEP VSS 300
xidlepre IDLEA0 IDLEA1 IDLECS0 IDLECS1 IDLECS2 IDLECS3 IDLEPRE IDLEPREW VSS predecoder
xidleway0 IDLEWCLK IDLECS0 IDLEWCLKS0 IDLEWAY IDLEWAYW VSS way_gate
xidleway1 IDLEWCLK IDLECS1 IDLEWCLKS1 IDLEWAY IDLEWAYW VSS way_gate
xidleway2 IDLEWCLK IDLECS2 IDLEWCLKS2 IDLEWAY IDLEWAYW VSS way_gate
xidleway3 IDLEWCLK IDLECS3 IDLEWCLKS3 IDLEWAY IDLEWAYW VSS way_gate
xidlemux IDLESO IDLESO IDLESO IDLESO IDLECS0 IDLECS1 IDLECS2 IDLECS3 IDLESLEEP IDLEDOUT IDLEMUX IDLEMUXW VSS column_mux

* set each cell opposite to the data of its write
.ic v(xcell0.Q)={vdd} v(xcell0.QB)=0
.ic v(xcell1.Q)=0 v(xcell1.QB)={vdd}
.ic v(xcell2.Q)={vdd} v(xcell2.QB)=0
.ic v(xcell3.Q)=0 v(xcell3.QB)={vdd}
.ic v(xcellref.Q)={vdd} v(xcellref.QB)=0

.tran 10p 320n 0 50p

.control
set num_threads=1
save v(CLK) v(WCLK) v(WCLKREF) v(WCLKREF15) v(WL) v(WLREF) v(PCHB) v(PCHBREF) v(DOUT) v(QOUT) v(xcellref.Q) v(xcellref.QB) v(WCLKS0) v(WCLKS0_12) v(SO0) v(CS0) v(xcell0.Q) v(xcell0.QB) v(WCLKS1) v(WCLKS1_13) v(SO1) v(CS1) v(xcell1.Q) v(xcell1.QB) v(WCLKS2) v(WCLKS2_14) v(SO2) v(CS2) v(xcell2.Q) v(xcell2.QB) v(WCLKS3) v(WCLKS3_15) v(SO3) v(CS3) v(xcell3.Q) v(xcell3.QB) i(vidlepre) i(vidleprew) i(vidleway) i(vidlewayw) i(vidlemux) i(vidlemuxw)
run
let half = vsupply/2
let low = 0.1*vsupply
let high = 0.9*vsupply
let errors = 0
let split0 = v(xcell0.Q) - v(xcell0.QB)
let split1 = v(xcell1.Q) - v(xcell1.QB)
let split2 = v(xcell2.Q) - v(xcell2.QB)
let split3 = v(xcell3.Q) - v(xcell3.QB)
let splitref = v(xcellref.Q) - v(xcellref.QB)

* write each way in turn: only its WCLKS rises, and its far cell takes DIN
meas tran sel0 max v(WCLKS0_12) from=30n to=41n
if sel0 < high
  echo "check failed: WCLKS0 did not rise in its write"
  let errors = errors + 1
end
meas tran off0_1 max v(WCLKS1) from=23n to=41n
if off0_1 > low
  echo "check failed: WCLKS1 rose in the write of way 0"
  let errors = errors + 1
end
meas tran off0_2 max v(WCLKS2) from=23n to=41n
if off0_2 > low
  echo "check failed: WCLKS2 rose in the write of way 0"
  let errors = errors + 1
end
meas tran off0_3 max v(WCLKS3) from=23n to=41n
if off0_3 > low
  echo "check failed: WCLKS3 rose in the write of way 0"
  let errors = errors + 1
end
meas tran written0 find split0 at=39.5n
if written0 > -high
  echo "check failed: way 0 cell not written"
  let errors = errors + 1
end
meas tran twrite0 trig v(WL) val=half rise=1 td=25n targ split0 val=0 fall=1 td=25n
meas tran trise0 trig v(WCLK) val=half rise=1 td=25n targ v(WCLKS0_12) val=half rise=1 td=25n
meas tran tfall0 trig v(WCLK) val=half fall=1 td=35n targ v(WCLKS0_12) val=half fall=1 td=35n
meas tran pchbon0 when v(PCHB)=high fall=1 td=35n
meas tran wloff0 when v(WL)=low fall=1 td=35n
meas tran wclksoff0 when v(WCLKS0_12)=low fall=1 td=35n
meas tran writeref1 find splitref at=39.5n
if writeref1 > -high
  echo "check failed: reference cell not written in cycle 1"
  let errors = errors + 1
end
meas tran twriteref1 trig v(WLREF) val=half rise=1 td=25n targ splitref val=0 fall=1 td=25n
meas tran farup0 when v(WCLKS0_12)=half rise=1 td=25n
meas tran refup1 when v(WCLKREF15)=half rise=1 td=25n
let late0 = farup0 - refup1
meas tran pchbonref1 when v(PCHBREF)=high fall=1 td=35n
meas tran wlrefoff1 when v(WLREF)=low fall=1 td=35n
meas tran wclkrefoff1 when v(WCLKREF15)=low fall=1 td=35n

meas tran sel1 max v(WCLKS1_13) from=50n to=61n
if sel1 < high
  echo "check failed: WCLKS1 did not rise in its write"
  let errors = errors + 1
end
meas tran off1_0 max v(WCLKS0) from=43n to=61n
if off1_0 > low
  echo "check failed: WCLKS0 rose in the write of way 1"
  let errors = errors + 1
end
meas tran off1_2 max v(WCLKS2) from=43n to=61n
if off1_2 > low
  echo "check failed: WCLKS2 rose in the write of way 1"
  let errors = errors + 1
end
meas tran off1_3 max v(WCLKS3) from=43n to=61n
if off1_3 > low
  echo "check failed: WCLKS3 rose in the write of way 1"
  let errors = errors + 1
end
meas tran written1 find split1 at=59.5n
if written1 < high
  echo "check failed: way 1 cell not written"
  let errors = errors + 1
end
meas tran twrite1 trig v(WL) val=half rise=1 td=45n targ split1 val=0 rise=1 td=45n
meas tran trise1 trig v(WCLK) val=half rise=1 td=45n targ v(WCLKS1_13) val=half rise=1 td=45n
meas tran tfall1 trig v(WCLK) val=half fall=1 td=55n targ v(WCLKS1_13) val=half fall=1 td=55n
meas tran pchbon1 when v(PCHB)=high fall=1 td=55n
meas tran wloff1 when v(WL)=low fall=1 td=55n
meas tran wclksoff1 when v(WCLKS1_13)=low fall=1 td=55n
meas tran writeref2 find splitref at=59.5n
if writeref2 < high
  echo "check failed: reference cell not written in cycle 2"
  let errors = errors + 1
end
meas tran twriteref2 trig v(WLREF) val=half rise=1 td=45n targ splitref val=0 rise=1 td=45n
meas tran farup1 when v(WCLKS1_13)=half rise=1 td=45n
meas tran refup2 when v(WCLKREF15)=half rise=1 td=45n
let late1 = farup1 - refup2
meas tran pchbonref2 when v(PCHBREF)=high fall=1 td=55n
meas tran wlrefoff2 when v(WLREF)=low fall=1 td=55n
meas tran wclkrefoff2 when v(WCLKREF15)=low fall=1 td=55n

meas tran sel2 max v(WCLKS2_14) from=70n to=81n
if sel2 < high
  echo "check failed: WCLKS2 did not rise in its write"
  let errors = errors + 1
end
meas tran off2_0 max v(WCLKS0) from=63n to=81n
if off2_0 > low
  echo "check failed: WCLKS0 rose in the write of way 2"
  let errors = errors + 1
end
meas tran off2_1 max v(WCLKS1) from=63n to=81n
if off2_1 > low
  echo "check failed: WCLKS1 rose in the write of way 2"
  let errors = errors + 1
end
meas tran off2_3 max v(WCLKS3) from=63n to=81n
if off2_3 > low
  echo "check failed: WCLKS3 rose in the write of way 2"
  let errors = errors + 1
end
meas tran written2 find split2 at=79.5n
if written2 > -high
  echo "check failed: way 2 cell not written"
  let errors = errors + 1
end
meas tran twrite2 trig v(WL) val=half rise=1 td=65n targ split2 val=0 fall=1 td=65n
meas tran trise2 trig v(WCLK) val=half rise=1 td=65n targ v(WCLKS2_14) val=half rise=1 td=65n
meas tran tfall2 trig v(WCLK) val=half fall=1 td=75n targ v(WCLKS2_14) val=half fall=1 td=75n
meas tran pchbon2 when v(PCHB)=high fall=1 td=75n
meas tran wloff2 when v(WL)=low fall=1 td=75n
meas tran wclksoff2 when v(WCLKS2_14)=low fall=1 td=75n
meas tran writeref3 find splitref at=79.5n
if writeref3 > -high
  echo "check failed: reference cell not written in cycle 3"
  let errors = errors + 1
end
meas tran twriteref3 trig v(WLREF) val=half rise=1 td=65n targ splitref val=0 fall=1 td=65n
meas tran farup2 when v(WCLKS2_14)=half rise=1 td=65n
meas tran refup3 when v(WCLKREF15)=half rise=1 td=65n
let late2 = farup2 - refup3
meas tran pchbonref3 when v(PCHBREF)=high fall=1 td=75n
meas tran wlrefoff3 when v(WLREF)=low fall=1 td=75n
meas tran wclkrefoff3 when v(WCLKREF15)=low fall=1 td=75n

meas tran sel3 max v(WCLKS3_15) from=90n to=101n
if sel3 < high
  echo "check failed: WCLKS3 did not rise in its write"
  let errors = errors + 1
end
meas tran off3_0 max v(WCLKS0) from=83n to=101n
if off3_0 > low
  echo "check failed: WCLKS0 rose in the write of way 3"
  let errors = errors + 1
end
meas tran off3_1 max v(WCLKS1) from=83n to=101n
if off3_1 > low
  echo "check failed: WCLKS1 rose in the write of way 3"
  let errors = errors + 1
end
meas tran off3_2 max v(WCLKS2) from=83n to=101n
if off3_2 > low
  echo "check failed: WCLKS2 rose in the write of way 3"
  let errors = errors + 1
end
meas tran written3 find split3 at=99.5n
if written3 < high
  echo "check failed: way 3 cell not written"
  let errors = errors + 1
end
meas tran twrite3 trig v(WL) val=half rise=1 td=85n targ split3 val=0 rise=1 td=85n
meas tran trise3 trig v(WCLK) val=half rise=1 td=85n targ v(WCLKS3_15) val=half rise=1 td=85n
meas tran tfall3 trig v(WCLK) val=half fall=1 td=95n targ v(WCLKS3_15) val=half fall=1 td=95n
meas tran pchbon3 when v(PCHB)=high fall=1 td=95n
meas tran wloff3 when v(WL)=low fall=1 td=95n
meas tran wclksoff3 when v(WCLKS3_15)=low fall=1 td=95n
meas tran writeref4 find splitref at=99.5n
if writeref4 < high
  echo "check failed: reference cell not written in cycle 4"
  let errors = errors + 1
end
meas tran twriteref4 trig v(WLREF) val=half rise=1 td=85n targ splitref val=0 rise=1 td=85n
meas tran farup3 when v(WCLKS3_15)=half rise=1 td=85n
meas tran refup4 when v(WCLKREF15)=half rise=1 td=85n
let late3 = farup3 - refup4
meas tran pchbonref4 when v(PCHBREF)=high fall=1 td=95n
meas tran wlrefoff4 when v(WLREF)=low fall=1 td=95n
meas tran wclkrefoff4 when v(WCLKREF15)=low fall=1 td=95n

* keep every WCLKS low once WE is low
meas tran idlewclks0 max v(WCLKS0) from=103n to=300n
if idlewclks0 > low
  echo "check failed: WCLKS0 rose with WE low"
  let errors = errors + 1
end
meas tran idlewclks1 max v(WCLKS1) from=103n to=300n
if idlewclks1 > low
  echo "check failed: WCLKS1 rose with WE low"
  let errors = errors + 1
end
meas tran idlewclks2 max v(WCLKS2) from=103n to=300n
if idlewclks2 > low
  echo "check failed: WCLKS2 rose with WE low"
  let errors = errors + 1
end
meas tran idlewclks3 max v(WCLKS3) from=103n to=300n
if idlewclks3 > low
  echo "check failed: WCLKS3 rose with WE low"
  let errors = errors + 1
end

* check that the half-selected cells kept their data through the other writes
meas tran kept0_258 find split0 at=258n
if kept0_258 > -high
  echo "check failed: way 0 cell lost its data by 258 ns"
  let errors = errors + 1
end
meas tran kept0_299 find split0 at=299n
if kept0_299 > -high
  echo "check failed: way 0 cell lost its data by 299 ns"
  let errors = errors + 1
end
meas tran kept1_258 find split1 at=258n
if kept1_258 < high
  echo "check failed: way 1 cell lost its data by 258 ns"
  let errors = errors + 1
end
meas tran kept1_299 find split1 at=299n
if kept1_299 < high
  echo "check failed: way 1 cell lost its data by 299 ns"
  let errors = errors + 1
end
meas tran kept2_258 find split2 at=258n
if kept2_258 > -high
  echo "check failed: way 2 cell lost its data by 258 ns"
  let errors = errors + 1
end
meas tran kept2_299 find split2 at=299n
if kept2_299 > -high
  echo "check failed: way 2 cell lost its data by 299 ns"
  let errors = errors + 1
end
meas tran kept3_258 find split3 at=258n
if kept3_258 < high
  echo "check failed: way 3 cell lost its data by 258 ns"
  let errors = errors + 1
end
meas tran kept3_299 find split3 at=299n
if kept3_299 < high
  echo "check failed: way 3 cell lost its data by 299 ns"
  let errors = errors + 1
end

* read each way as 0 and as 1, the other ways reading the opposite
meas tran dout5 find v(DOUT) at=119.5n
meas tran qout5 find v(QOUT) at=123n
if dout5 > low | qout5 > half
  echo "check failed: read of 0 at way 0 gave the wrong DOUT"
  let errors = errors + 1
end
meas tran tmux0 trig v(SO0) val=half rise=1 td=110n targ v(DOUT) val=half fall=1 td=110n
meas tran dout6 find v(DOUT) at=139.5n
meas tran qout6 find v(QOUT) at=143n
if dout6 < high | qout6 < half
  echo "check failed: read of 1 at way 0 gave the wrong DOUT"
  let errors = errors + 1
end
meas tran dout7 find v(DOUT) at=159.5n
meas tran qout7 find v(QOUT) at=163n
if dout7 > low | qout7 > half
  echo "check failed: read of 0 at way 1 gave the wrong DOUT"
  let errors = errors + 1
end
meas tran tmux1 trig v(SO1) val=half rise=1 td=150n targ v(DOUT) val=half fall=1 td=150n
meas tran dout8 find v(DOUT) at=179.5n
meas tran qout8 find v(QOUT) at=183n
if dout8 < high | qout8 < half
  echo "check failed: read of 1 at way 1 gave the wrong DOUT"
  let errors = errors + 1
end
meas tran dout9 find v(DOUT) at=199.5n
meas tran qout9 find v(QOUT) at=203n
if dout9 > low | qout9 > half
  echo "check failed: read of 0 at way 2 gave the wrong DOUT"
  let errors = errors + 1
end
meas tran tmux2 trig v(SO2) val=half rise=1 td=190n targ v(DOUT) val=half fall=1 td=190n
meas tran dout10 find v(DOUT) at=219.5n
meas tran qout10 find v(QOUT) at=223n
if dout10 < high | qout10 < half
  echo "check failed: read of 1 at way 2 gave the wrong DOUT"
  let errors = errors + 1
end
meas tran dout11 find v(DOUT) at=239.5n
meas tran qout11 find v(QOUT) at=243n
if dout11 > low | qout11 > half
  echo "check failed: read of 0 at way 3 gave the wrong DOUT"
  let errors = errors + 1
end
meas tran tmux3 trig v(SO3) val=half rise=1 td=230n targ v(DOUT) val=half fall=1 td=230n
meas tran dout12 find v(DOUT) at=259.5n
meas tran qout12 find v(QOUT) at=263n
if dout12 < high | qout12 < half
  echo "check failed: read of 1 at way 3 gave the wrong DOUT"
  let errors = errors + 1
end

* hold DOUT high through each CS change in the low phase
meas tran dip5 min v(DOUT) from=104n to=110n
if dip5 < high
  echo "check failed: DOUT dipped in the low phase of cycle 5"
  let errors = errors + 1
end
meas tran dip6 min v(DOUT) from=124n to=130n
if dip6 < high
  echo "check failed: DOUT dipped in the low phase of cycle 6"
  let errors = errors + 1
end
meas tran dip7 min v(DOUT) from=144n to=150n
if dip7 < high
  echo "check failed: DOUT dipped in the low phase of cycle 7"
  let errors = errors + 1
end
meas tran dip8 min v(DOUT) from=164n to=170n
if dip8 < high
  echo "check failed: DOUT dipped in the low phase of cycle 8"
  let errors = errors + 1
end
meas tran dip9 min v(DOUT) from=184n to=190n
if dip9 < high
  echo "check failed: DOUT dipped in the low phase of cycle 9"
  let errors = errors + 1
end
meas tran dip10 min v(DOUT) from=204n to=210n
if dip10 < high
  echo "check failed: DOUT dipped in the low phase of cycle 10"
  let errors = errors + 1
end
meas tran dip11 min v(DOUT) from=224n to=230n
if dip11 < high
  echo "check failed: DOUT dipped in the low phase of cycle 11"
  let errors = errors + 1
end
meas tran dip12 min v(DOUT) from=244n to=250n
if dip12 < high
  echo "check failed: DOUT dipped in the low phase of cycle 12"
  let errors = errors + 1
end
meas tran dip13 min v(DOUT) from=264n to=270n
if dip13 < high
  echo "check failed: DOUT dipped in the low phase of cycle 13"
  let errors = errors + 1
end

* check DOUT at 0 in sleep
meas tran sleepdout max v(DOUT) from=302n to=320n
if sleepdout > low
  echo "check failed: DOUT not at 0 in sleep"
  let errors = errors + 1
end

* average the idle copies' supply and n-well currents
meas tran idlepre avg i(vidlepre) from=280n to=300n
meas tran idleprew avg i(vidleprew) from=280n to=300n
meas tran idleway avg i(vidleway) from=280n to=300n
meas tran idlewayw avg i(vidlewayw) from=280n to=300n
meas tran idlemux avg i(vidlemux) from=280n to=300n
meas tran idlemuxw avg i(vidlemuxw) from=280n to=300n

* take the worst of the four ways and print the figures
let write_s = twrite0
if twrite1 > write_s
  let write_s = twrite1
end
if twrite2 > write_s
  let write_s = twrite2
end
if twrite3 > write_s
  let write_s = twrite3
end
let write_ref_s = twriteref1
if twriteref2 > write_ref_s
  let write_ref_s = twriteref2
end
if twriteref3 > write_ref_s
  let write_ref_s = twriteref3
end
if twriteref4 > write_ref_s
  let write_ref_s = twriteref4
end
let rise_s = trise0
if trise1 > rise_s
  let rise_s = trise1
end
if trise2 > rise_s
  let rise_s = trise2
end
if trise3 > rise_s
  let rise_s = trise3
end
let late_s = late0
if late1 > late_s
  let late_s = late1
end
if late2 > late_s
  let late_s = late2
end
if late3 > late_s
  let late_s = late3
end
let fall_s = tfall0
if tfall1 > fall_s
  let fall_s = tfall1
end
if tfall2 > fall_s
  let fall_s = tfall2
end
if tfall3 > fall_s
  let fall_s = tfall3
end
let last0 = wloff0
if wclksoff0 > last0
  let last0 = wclksoff0
end
let gap0 = pchbon0 - last0
let last1 = wloff1
if wclksoff1 > last1
  let last1 = wclksoff1
end
let gap1 = pchbon1 - last1
let last2 = wloff2
if wclksoff2 > last2
  let last2 = wclksoff2
end
let gap2 = pchbon2 - last2
let last3 = wloff3
if wclksoff3 > last3
  let last3 = wclksoff3
end
let gap3 = pchbon3 - last3
let lastref1 = wlrefoff1
if wclkrefoff1 > lastref1
  let lastref1 = wclkrefoff1
end
let gapref1 = pchbonref1 - lastref1
let lastref2 = wlrefoff2
if wclkrefoff2 > lastref2
  let lastref2 = wclkrefoff2
end
let gapref2 = pchbonref2 - lastref2
let lastref3 = wlrefoff3
if wclkrefoff3 > lastref3
  let lastref3 = wclkrefoff3
end
let gapref3 = pchbonref3 - lastref3
let lastref4 = wlrefoff4
if wclkrefoff4 > lastref4
  let lastref4 = wclkrefoff4
end
let gapref4 = pchbonref4 - lastref4
let gap_s = gap0
if gap1 < gap_s
  let gap_s = gap1
end
if gap2 < gap_s
  let gap_s = gap2
end
if gap3 < gap_s
  let gap_s = gap3
end
let gap_ref_s = gapref1
if gapref2 < gap_ref_s
  let gap_ref_s = gapref2
end
if gapref3 < gap_ref_s
  let gap_ref_s = gapref3
end
if gapref4 < gap_ref_s
  let gap_ref_s = gapref4
end
let mux_s = tmux0
if tmux1 > mux_s
  let mux_s = tmux1
end
if tmux2 > mux_s
  let mux_s = tmux2
end
if tmux3 > mux_s
  let mux_s = tmux3
end
let write_ns = write_s*1e9
print write_ns
let write_ref_ns = write_ref_s*1e9
print write_ref_ns
let wclks_rise_ns = rise_s*1e9
print wclks_rise_ns
let wclks_fall_ns = fall_s*1e9
print wclks_fall_ns
let wclks_after_reference_ns = late_s*1e9
print wclks_after_reference_ns
let precharge_gap_ns = gap_s*1e9
print precharge_gap_ns
let precharge_gap_ref_ns = gap_ref_s*1e9
print precharge_gap_ref_ns
let so_dout_ns = mux_s*1e9
print so_dout_ns
let i_predecoder_na = -(idlepre + idleprew)*1e9
print i_predecoder_na
let i_way_gates_na = -(idleway + idlewayw)*1e9
print i_way_gates_na
let i_column_mux_na = -(idlemux + idlemuxw)*1e9
print i_column_mux_na
let sleep_dout_v = sleepdout
print sleep_dout_v
print errors
.endc

.end
