* AOI21_X1 check bench: B to Y delays in one side state at slew 0.4 ns, load 30 fF, tt
* @MODELS@, @NETLIST@, @A1@ and @A2@ are filled in by tests/test_characterize.tcl
.lib @MODELS@/cornerMOSlv.lib mos_tt
.lib @MODELS@/cornerMOShv.lib mos_tt
.lib @MODELS@/cornerRES.lib res_typ
.lib @MODELS@/cornerCAP.lib cap_typ
.lib @MODELS@/cornerHBT.lib hbt_typ
.lib @MODELS@/cornerDIO.lib dio_tt
.include @MODELS@/sg13g2_bondpad.lib
.include @NETLIST@
.temp 25

* Hold A1 and A2, raise B at 1 ns and lower it at 11 ns; the ramp is 0.6667 ns
xdut a1 a2 b y vdd vss AOI21_X1
vvdd vdd 0 3.3
vvss vss 0 0
va1 a1 0 @A1@
va2 a2 0 @A2@
vb b 0 pwl(0 0 1n 0 1.666667n 3.3 11n 3.3 11.666667n 0)
cl y 0 30f

.control
tran 2p 20n 0 2p
meas tran in_rise when v(b)=1.65 rise=1
meas tran out_fall when v(y)=1.65 fall=1
meas tran in_fall when v(b)=1.65 fall=1
meas tran out_rise when v(y)=1.65 rise=1
let fall_delay_ps = (out_fall - in_rise) * 1e12
let rise_delay_ps = (out_rise - in_fall) * 1e12
print fall_delay_ps rise_delay_ps
quit
.endc
.end
