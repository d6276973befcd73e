* Fall slopes of INV_X1 and NAND2_X1 from 0.08 pF to 0.2 pF at a 0.4 ns input slew, tt, 3.3 V, 25 C
* The model lines and netlist paths below are filled in by tests/test_drive.tcl
@MODELS@
.include @INV_X1@
.include @NAND2_X1@
.temp 25

* One ramp rises at 1 ns into every cell; 20 to 80 percent takes 0.4 ns, so the ramp is 0.6667 ns
* NAND2_X1 is driven once from A with B high and once from B with A high
vvdd vdd 0 3.3
vvss vss 0 0
vin in 0 pwl(0 0 1n 0 1.666667n 3.3)
xinv_small in inv_small vdd vss INV_X1
xinv_large in inv_large vdd vss INV_X1
xa_small in vdd a_small vdd vss NAND2_X1
xa_large in vdd a_large vdd vss NAND2_X1
xb_small vdd in b_small vdd vss NAND2_X1
xb_large vdd in b_large vdd vss NAND2_X1
cinv_small inv_small 0 0.08p
cinv_large inv_large 0 0.2p
ca_small a_small 0 0.08p
ca_large a_large 0 0.2p
cb_small b_small 0 0.08p
cb_large b_large 0 0.2p
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-17

.control
tran 1p 6n 0 1p
meas tran inv_small_delay trig v(in) val=1.65 rise=1 targ v(inv_small) val=1.65 fall=1
meas tran inv_large_delay trig v(in) val=1.65 rise=1 targ v(inv_large) val=1.65 fall=1
meas tran a_small_delay trig v(in) val=1.65 rise=1 targ v(a_small) val=1.65 fall=1
meas tran a_large_delay trig v(in) val=1.65 rise=1 targ v(a_large) val=1.65 fall=1
meas tran b_small_delay trig v(in) val=1.65 rise=1 targ v(b_small) val=1.65 fall=1
meas tran b_large_delay trig v(in) val=1.65 rise=1 targ v(b_large) val=1.65 fall=1
let inv_kohm = (inv_large_delay - inv_small_delay) / 0.12e-12 / 1e3
let a_kohm = (a_large_delay - a_small_delay) / 0.12e-12 / 1e3
let b_kohm = (b_large_delay - b_small_delay) / 0.12e-12 / 1e3
if a_kohm > b_kohm
  let nand_kohm = a_kohm
else
  let nand_kohm = b_kohm
end
let fall_ratio = inv_kohm / nand_kohm
print inv_kohm a_kohm b_kohm nand_kohm fall_ratio
quit
.endc
.end
