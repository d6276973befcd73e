BUFBD_X2, BUF_X3 and BUF_X2, one rising and one falling edge into a load
* The three buffers share the input and drive loads of their own. Each edge
* is followed by a window of 20 ns per pF (20 ns at least), and the output
* must come within 1 % of its rail before the next edge. The time step is a
* fixed share of the window.

.param cload_pf=3
.param ramp=0.1n
.param edge=1n
.param window={max(20n, 20n*cload_pf)}
.param stop={edge+2*window+2*ramp}

* Supply and input
Vdd vdd 0 {vdd}
Vin a 0 pulse(0 {vdd} {edge} {ramp} {ramp} {window} {4*window})

* Buffers and loads
xbd a ybd vdd 0 BUFBD_X2
xb3 a yb3 vdd 0 BUF_X3
xb2 a yb2 vdd 0 BUF_X2
cbd ybd 0 {cload_pf*1e-12}
cb3 yb3 0 {cload_pf*1e-12}
cb2 yb2 0 {cload_pf*1e-12}

.option method=gear reltol=1e-4
.tran {window/1000} {stop+ramp}

* Delays, 50 % of the input to 50 % of the output
.meas tran bufbd_rise_s trig v(a) val={vdd/2} rise=1 targ v(ybd) val={vdd/2} rise=1
.meas tran bufbd_fall_s trig v(a) val={vdd/2} fall=1 targ v(ybd) val={vdd/2} fall=1
.meas tran buf3_rise_s trig v(a) val={vdd/2} rise=1 targ v(yb3) val={vdd/2} rise=1
.meas tran buf3_fall_s trig v(a) val={vdd/2} fall=1 targ v(yb3) val={vdd/2} fall=1
.meas tran buf2_rise_s trig v(a) val={vdd/2} rise=1 targ v(yb2) val={vdd/2} rise=1
.meas tran buf2_fall_s trig v(a) val={vdd/2} fall=1 targ v(yb2) val={vdd/2} fall=1
.meas tran bufbd_rise_ns param='bufbd_rise_s*1e9'
.meas tran bufbd_fall_ns param='bufbd_fall_s*1e9'
.meas tran buf3_rise_ns param='buf3_rise_s*1e9'
.meas tran buf3_fall_ns param='buf3_fall_s*1e9'
.meas tran buf2_rise_ns param='buf2_rise_s*1e9'
.meas tran buf2_fall_ns param='buf2_fall_s*1e9'

* Rise of BUFBD_X2 over each conventional buffer's
.meas tran bufbd_rise_vs_buf3 param='bufbd_rise_s/buf3_rise_s'
.meas tran bufbd_rise_vs_buf2 param='bufbd_rise_s/buf2_rise_s'

* Settling, from the input's 50 % to 1 % of the swing from the rail
.meas tran bufbd_rise_settle_s trig v(a) val={vdd/2} rise=1 targ v(ybd) val={0.99*vdd} rise=1
.meas tran bufbd_fall_settle_s trig v(a) val={vdd/2} fall=1 targ v(ybd) val={0.01*vdd} fall=1
.meas tran buf3_rise_settle_s trig v(a) val={vdd/2} rise=1 targ v(yb3) val={0.99*vdd} rise=1
.meas tran buf3_fall_settle_s trig v(a) val={vdd/2} fall=1 targ v(yb3) val={0.01*vdd} fall=1
.meas tran buf2_rise_settle_s trig v(a) val={vdd/2} rise=1 targ v(yb2) val={0.99*vdd} rise=1
.meas tran buf2_fall_settle_s trig v(a) val={vdd/2} fall=1 targ v(yb2) val={0.01*vdd} fall=1
.meas tran settle_share param='max(max(max(bufbd_rise_settle_s, bufbd_fall_settle_s), max(buf3_rise_settle_s, buf3_fall_settle_s)), max(buf2_rise_settle_s, buf2_fall_settle_s))/window'

* Settled levels at the end of each window, as a share of VDD from the rail
.meas tran bufbd_high_v find v(ybd) at={edge+ramp+window}
.meas tran bufbd_low_v find v(ybd) at={stop}
.meas tran buf3_high_v find v(yb3) at={edge+ramp+window}
.meas tran buf3_low_v find v(yb3) at={stop}
.meas tran buf2_high_v find v(yb2) at={edge+ramp+window}
.meas tran buf2_low_v find v(yb2) at={stop}
.meas tran bufbd_high_gap_pct param='abs(vdd-bufbd_high_v)/vdd*100'
.meas tran bufbd_low_pct param='abs(bufbd_low_v)/vdd*100'
.meas tran buf3_high_gap_pct param='abs(vdd-buf3_high_v)/vdd*100'
.meas tran buf3_low_pct param='abs(buf3_low_v)/vdd*100'
.meas tran buf2_high_gap_pct param='abs(vdd-buf2_high_v)/vdd*100'
.meas tran buf2_low_pct param='abs(buf2_low_v)/vdd*100'

* Island of BUFBD_X2 during the rise, and the forward bias of MP's source-island junction
.meas tran bufbd_island_min_v min v(xbd.island) from={edge} to={edge+ramp+window}
.meas tran bufbd_forward_v param='vdd-bufbd_island_min_v'

* Waveforms of the rises for the rise-model fit
.control
set wr_singlescale
set wr_vecnames
run
wrdata rise.txt v(vdd) v(a) v(xbd.inner) v(ybd) v(xb3.inner) v(yb3) v(xb2.inner) v(yb2) v(xbd.island)
quit
.endc

.end
