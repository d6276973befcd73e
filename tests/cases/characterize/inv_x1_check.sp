* INV_X1 check bench: delays and input charge at slew 0.4 ns, load 30 fF, tt
* @MODELS@ and @NETLIST@ are filled in by tests/test_characterize.tcl
.lib @MODELS@/cornerMOSlv.lib mos_tt
.lib @MODELS@/cornerMOShv.lib mos_tt
.lib @MODELS@/cornerRES.lib res_typ
.lib @MODELS@/cornerCAP.lib cap_typ
.lib @MODELS@/cornerHBT.lib hbt_typ
.lib @MODELS@/cornerDIO.lib dio_tt
.include @MODELS@/sg13g2_bondpad.lib
.include @NETLIST@
.temp 25

* Input rises at 1 ns and falls at 11 ns; 20 to 80 percent takes 0.4 ns, so the ramp is 0.6667 ns
xdut a y vdd vss INV_X1
vvdd vdd 0 3.3
vvss vss 0 0
va a 0 pwl(0 0 1n 0 1.666667n 3.3 11n 3.3 11.666667n 0)
cl y 0 30f

.control
tran 2p 20n 0 2p
meas tran in_rise when v(a)=1.65 rise=1
meas tran out_fall when v(y)=1.65 fall=1
meas tran in_fall when v(a)=1.65 fall=1
meas tran out_rise when v(y)=1.65 rise=1
meas tran charge_rise integ i(va) from=0 to=10n
meas tran charge_fall integ i(va) from=10n to=20n
let fall_delay_ps = (out_fall - in_rise) * 1e12
let rise_delay_ps = (out_rise - in_fall) * 1e12
let rise_cap_ff = -charge_rise / 3.3 * 1e15
let fall_cap_ff = charge_fall / 3.3 * 1e15
print fall_delay_ps rise_delay_ps rise_cap_ff fall_cap_ff
quit
.endc
.end
