* Bitcell standby current, word lines low and bitlines at VDD

* Supplies, one set for each cell so that each current is its own
vsupply0 vdd0_src 0 {vdd}
rsupply0 vdd0_src VDD0 1 $ supply grid
vhigh0 high0 0 {vdd}
vsupply1 vdd1_src 0 {vdd}
rsupply1 vdd1_src VDD1 1 $ supply grid
vhigh1 high1 0 {vdd}
vground VSS 0 0

* Bitlines held at VDD through the precharge resistance
rbl0 high0 BL0 1k
rblb0 high0 BLB0 1k
rrbl0 high0 RBL0 1k
rbl1 high1 BL1 1k
rblb1 high1 BLB1 1k
rrbl1 high1 RBL1 1k

* Word lines held low
vlow low 0 0
rwl low WL 1k
rrwl low RWL 1k

* Cells: x0 holds 0, x1 holds 1
x0 BL0 BLB0 RBL0 WL RWL VDD0 VSS bitcell
x1 BL1 BLB1 RBL1 WL RWL VDD1 VSS bitcell
.ic v(x0.Q)=0 v(x0.QB)={vdd} v(x1.Q)={vdd} v(x1.QB)=0

* Lower gmin, because the default 1e-12 S puts about 2 pA across every junction,
* more than the devices themselves leak.
.option gmin=1e-16

.save v(VDD0) v(x0.Q) v(x0.QB) v(x1.Q) v(x1.QB) i(vsupply0) i(vhigh0) i(vsupply1) i(vhigh1)
.tran 100p 20n

.control
run

* Check the held states
let split0 = v(x0.QB) - v(x0.Q)
let split1 = v(x1.Q) - v(x1.QB)
meas tran hold0 find split0 at=10n
meas tran hold1 find split1 at=10n
meas tran level find v(VDD0) at=10n
if hold0 < 0.9 * level
  echo "ERROR: cell x0 not holding 0"
end
if hold1 < 0.9 * level
  echo "ERROR: cell x1 not holding 1"
end

* Average the current drawn from every source at VDD
let drawn0 = -(i(vsupply0) + i(vhigh0))
let drawn1 = -(i(vsupply1) + i(vhigh1))
meas tran leak0 avg drawn0 from=10n to=20n
meas tran leak1 avg drawn1 from=10n to=20n
let leak0_na = leak0 * 1e9
let leak1_na = leak1 * 1e9
let cell_na = (leak0_na + leak1_na) / 2
print leak0_na leak1_na cell_na
.endc

.end
