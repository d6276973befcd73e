BUFBD_X2, BUF_X3 and BUF_X2 switched at 100 MHz into a load
* Each buffer has a supply source of its own, so that its mean current is
* its own power. The run holds a fixed count of periods; the last two must
* agree within 1 % before their swing and power are taken.

.param cload_pf=3
.param period=10n
.param ramp=0.1n
.param periods=20
.param steady_from={(periods-1)*period}
.param stop={periods*period}

* Supplies and input, with 50 % duty at half of VDD
Vbd vbd 0 {vdd}
Vb3 vb3 0 {vdd}
Vb2 vb2 0 {vdd}
Vin a 0 pulse(0 {vdd} {period/4} {ramp} {ramp} {period/2-ramp} {period})

* Buffers and loads
xbd a ybd vbd 0 BUFBD_X2
xb3 a yb3 vb3 0 BUF_X3
xb2 a yb2 vb2 0 BUF_X2
cbd ybd 0 {cload_pf*1e-12}
cb3 yb3 0 {cload_pf*1e-12}
cb2 yb2 0 {cload_pf*1e-12}

.option method=gear reltol=1e-4
.tran {period/200} {stop}

* Highest and lowest output in each of the last two periods
.meas tran bufbd_high_v max v(ybd) from={steady_from} to={stop}
.meas tran bufbd_low_v min v(ybd) from={steady_from} to={stop}
.meas tran bufbd_high_before_v max v(ybd) from={steady_from-period} to={steady_from}
.meas tran bufbd_low_before_v min v(ybd) from={steady_from-period} to={steady_from}
.meas tran buf3_high_v max v(yb3) from={steady_from} to={stop}
.meas tran buf3_low_v min v(yb3) from={steady_from} to={stop}
.meas tran buf3_high_before_v max v(yb3) from={steady_from-period} to={steady_from}
.meas tran buf3_low_before_v min v(yb3) from={steady_from-period} to={steady_from}
.meas tran buf2_high_v max v(yb2) from={steady_from} to={stop}
.meas tran buf2_low_v min v(yb2) from={steady_from} to={stop}
.meas tran buf2_high_before_v max v(yb2) from={steady_from-period} to={steady_from}
.meas tran buf2_low_before_v min v(yb2) from={steady_from-period} to={steady_from}

* Swing of the last period, and its change from the one before
.meas tran bufbd_swing_v param='bufbd_high_v-bufbd_low_v'
.meas tran buf3_swing_v param='buf3_high_v-buf3_low_v'
.meas tran buf2_swing_v param='buf2_high_v-buf2_low_v'
.meas tran bufbd_swing_change_pct param='abs(bufbd_swing_v-(bufbd_high_before_v-bufbd_low_before_v))/bufbd_swing_v*100'
.meas tran buf3_swing_change_pct param='abs(buf3_swing_v-(buf3_high_before_v-buf3_low_before_v))/buf3_swing_v*100'
.meas tran buf2_swing_change_pct param='abs(buf2_swing_v-(buf2_high_before_v-buf2_low_before_v))/buf2_swing_v*100'

* Average power over the last period
.meas tran bufbd_supply_a avg i(vbd) from={steady_from} to={stop}
.meas tran buf3_supply_a avg i(vb3) from={steady_from} to={stop}
.meas tran buf2_supply_a avg i(vb2) from={steady_from} to={stop}
.meas tran bufbd_power_mw param='-bufbd_supply_a*vdd*1e3'
.meas tran buf3_power_mw param='-buf3_supply_a*vdd*1e3'
.meas tran buf2_power_mw param='-buf2_supply_a*vdd*1e3'

.end
