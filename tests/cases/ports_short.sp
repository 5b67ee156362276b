Deck whose macro instance gives one node too many

.subckt inner_part A B
r1 A B 1k
.ends inner_part

.subckt macro_part A B VDD
* place the inner part across two lines
xinner A
+ B inner_part m=1
.ends macro_part

xdut a b vdd sleep macro_part

xgate a vss vss vdd vdd b sky130_fd_sc_hd__inv_1

.end
