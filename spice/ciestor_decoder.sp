* Ciestor row decoder

* VDDP supplies the gates, which sleep turns off; VDD holds their n-wells
.subckt ciestor_decoder A0 A1 A2 A3 WCLK RCLK SLEEP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDDP VDD VSS

* predecode A1:A0 and A3:A2
xpredecode_low A0 A1 PA0 PA1 PA2 PA3 VDDP VDD VSS predecoder
xpredecode_high A2 A3 PB0 PB1 PB2 PB3 VDDP VDD VSS predecoder

* load the predecode wires
* Each line runs up all 16 rows beside the drivers. Only the metal is added here, because the
* gates on it are the row drivers' own.
cpa0 PA0 VSS 48f $ 16 rows at 3 fF
cpa1 PA1 VSS 48f $ 16 rows at 3 fF
cpa2 PA2 VSS 48f $ 16 rows at 3 fF
cpa3 PA3 VSS 48f $ 16 rows at 3 fF
cpb0 PB0 VSS 48f $ 16 rows at 3 fF
cpb1 PB1 VSS 48f $ 16 rows at 3 fF
cpb2 PB2 VSS 48f $ 16 rows at 3 fF
cpb3 PB3 VSS 48f $ 16 rows at 3 fF

* drive row r from PA[r mod 4] and PB[r div 4]
xrow0 PA0 PB0 WCLK RCLK SLEEP WL0 RWL0 VDDP VDD VSS row_driver
xrow1 PA1 PB0 WCLK RCLK SLEEP WL1 RWL1 VDDP VDD VSS row_driver
xrow2 PA2 PB0 WCLK RCLK SLEEP WL2 RWL2 VDDP VDD VSS row_driver
xrow3 PA3 PB0 WCLK RCLK SLEEP WL3 RWL3 VDDP VDD VSS row_driver
xrow4 PA0 PB1 WCLK RCLK SLEEP WL4 RWL4 VDDP VDD VSS row_driver
xrow5 PA1 PB1 WCLK RCLK SLEEP WL5 RWL5 VDDP VDD VSS row_driver
xrow6 PA2 PB1 WCLK RCLK SLEEP WL6 RWL6 VDDP VDD VSS row_driver
xrow7 PA3 PB1 WCLK RCLK SLEEP WL7 RWL7 VDDP VDD VSS row_driver
xrow8 PA0 PB2 WCLK RCLK SLEEP WL8 RWL8 VDDP VDD VSS row_driver
xrow9 PA1 PB2 WCLK RCLK SLEEP WL9 RWL9 VDDP VDD VSS row_driver
xrow10 PA2 PB2 WCLK RCLK SLEEP WL10 RWL10 VDDP VDD VSS row_driver
xrow11 PA3 PB2 WCLK RCLK SLEEP WL11 RWL11 VDDP VDD VSS row_driver
xrow12 PA0 PB3 WCLK RCLK SLEEP WL12 RWL12 VDDP VDD VSS row_driver
xrow13 PA1 PB3 WCLK RCLK SLEEP WL13 RWL13 VDDP VDD VSS row_driver
xrow14 PA2 PB3 WCLK RCLK SLEEP WL14 RWL14 VDDP VDD VSS row_driver
xrow15 PA3 PB3 WCLK RCLK SLEEP WL15 RWL15 VDDP VDD VSS row_driver
.ends
