Ciestor array standby, word lines low and bitlines precharged

.include standby_state.sp
.include standby_saves.sp

* Supply through its source resistance, and the word lines held low
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 0.5
vword word 0 0
vpchb pchb 0 0
vsense so 0 0

* Array, as the sign-off supplies it
xarray
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ word word word word word word word word word word word word word word word word
+ word word word word word word word word word word word word word word word word
+ vdd 0 ciestor_array

* Precharge devices of every column, on as in the low phase, keepers on
xpre0 pchb bl0 blb0 vdd bl_precharge
xpre1 pchb bl1 blb1 vdd bl_precharge
xpre2 pchb bl2 blb2 vdd bl_precharge
xpre3 pchb bl3 blb3 vdd bl_precharge
xpre4 pchb bl4 blb4 vdd bl_precharge
xpre5 pchb bl5 blb5 vdd bl_precharge
xpre6 pchb bl6 blb6 vdd bl_precharge
xpre7 pchb bl7 blb7 vdd bl_precharge
xpre8 pchb bl8 blb8 vdd bl_precharge
xpre9 pchb bl9 blb9 vdd bl_precharge
xpre10 pchb bl10 blb10 vdd bl_precharge
xpre11 pchb bl11 blb11 vdd bl_precharge
xpre12 pchb bl12 blb12 vdd bl_precharge
xpre13 pchb bl13 blb13 vdd bl_precharge
xpre14 pchb bl14 blb14 vdd bl_precharge
xpre15 pchb bl15 blb15 vdd bl_precharge
xkeep0 pchb so rbl0 vdd rbl_keeper
xkeep1 pchb so rbl1 vdd rbl_keeper
xkeep2 pchb so rbl2 vdd rbl_keeper
xkeep3 pchb so rbl3 vdd rbl_keeper
xkeep4 pchb so rbl4 vdd rbl_keeper
xkeep5 pchb so rbl5 vdd rbl_keeper
xkeep6 pchb so rbl6 vdd rbl_keeper
xkeep7 pchb so rbl7 vdd rbl_keeper
xkeep8 pchb so rbl8 vdd rbl_keeper
xkeep9 pchb so rbl9 vdd rbl_keeper
xkeep10 pchb so rbl10 vdd rbl_keeper
xkeep11 pchb so rbl11 vdd rbl_keeper
xkeep12 pchb so rbl12 vdd rbl_keeper
xkeep13 pchb so rbl13 vdd rbl_keeper
xkeep14 pchb so rbl14 vdd rbl_keeper
xkeep15 pchb so rbl15 vdd rbl_keeper

.tran 100p 100n

* Lower gmin, because the default 1e-12 S puts about 2 pA across every junction, as much as a cell leaks
.option gmin=1e-16

* KLU solves the macro matrix about three times faster than the default sparse solver
.option klu

.control
run
set wr_singlescale
set wr_vecnames
wrdata standby.txt all
.endc
.end
