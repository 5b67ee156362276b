Ciestor array standby alone, word lines low and bitlines held high

.include standby_state.sp
.include standby_saves.sp

* Supply through its source resistance
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 0.5

* Word lines held low
vword word_source 0 0
rword word_source word 10

* Bitlines held at the supply, each through about the on resistance of its precharge device
rbl0 vdd bl0 2k
rbl1 vdd bl1 2k
rbl2 vdd bl2 2k
rbl3 vdd bl3 2k
rbl4 vdd bl4 2k
rbl5 vdd bl5 2k
rbl6 vdd bl6 2k
rbl7 vdd bl7 2k
rbl8 vdd bl8 2k
rbl9 vdd bl9 2k
rbl10 vdd bl10 2k
rbl11 vdd bl11 2k
rbl12 vdd bl12 2k
rbl13 vdd bl13 2k
rbl14 vdd bl14 2k
rbl15 vdd bl15 2k
rblb0 vdd blb0 2k
rblb1 vdd blb1 2k
rblb2 vdd blb2 2k
rblb3 vdd blb3 2k
rblb4 vdd blb4 2k
rblb5 vdd blb5 2k
rblb6 vdd blb6 2k
rblb7 vdd blb7 2k
rblb8 vdd blb8 2k
rblb9 vdd blb9 2k
rblb10 vdd blb10 2k
rblb11 vdd blb11 2k
rblb12 vdd blb12 2k
rblb13 vdd blb13 2k
rblb14 vdd blb14 2k
rblb15 vdd blb15 2k
rrbl0 vdd rbl0 2k
rrbl1 vdd rbl1 2k
rrbl2 vdd rbl2 2k
rrbl3 vdd rbl3 2k
rrbl4 vdd rbl4 2k
rrbl5 vdd rbl5 2k
rrbl6 vdd rbl6 2k
rrbl7 vdd rbl7 2k
rrbl8 vdd rbl8 2k
rrbl9 vdd rbl9 2k
rrbl10 vdd rbl10 2k
rrbl11 vdd rbl11 2k
rrbl12 vdd rbl12 2k
rrbl13 vdd rbl13 2k
rrbl14 vdd rbl14 2k
rrbl15 vdd rbl15 2k

* Array, as the sign-off extracts it
xarray
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ word word word word word word word word word word word word word word word word
+ word word word word word word word word word word word word word word word word
+ vdd 0 ciestor_array

.tran 100p 100n

* Lower gmin, because the default 1e-12 S puts about 2 pA across every junction, as much as a cell leaks
.option gmin=1e-16
.option klu

.control
run
set wr_singlescale
set wr_vecnames
wrdata standby.txt all
.endc
.end
