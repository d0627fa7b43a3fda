* Inulo through a supply dip, clock requested by rdy
.options reltol=1e-4
.param iload=50u
.param vdip=1.4
* dip from t_dip, 1 us edges, 5 us low; the supply is back at t_back and the run ends 100 us later
.param t_dip=100u
.param t_back={t_dip + 7u}
.param t_end={t_back + 100u}
.include $ROOT/cells/inulo_core.spice
.include $ROOT/cells/inulo_logic.spice
.include $ROOT/cells/inulo.spice
.include $ROOT/benches/include/clock_request.spice

xdut vdd 0 vout vref en clk rdy sat code0 code1 code2 code3 code4 0 0 0 0 0 0 inulo

bload vout 0 i = {iload}*tanh(max(v(vout), 0)/0.02)
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=387 l=387

* supply dip to vdip
vdd vdd 0 pwl(0 {vdd} {t_dip} {vdd} {t_dip + 1u} {vdip} {t_dip + 6u} {vdip} {t_back} {vdd})

* EN at 10 us; the clock is buffered on the same supply and runs while rdy is low
vrefs vrefs 0 0.6
rref vrefs vref 10k
cref vref 0 1p
vens ens 0 pwl(0 0 10u 0 10.002u {vdd})
ren ens en 1k
xrequest vdd 0 rdy clks clock_request
xclkin vdd 0 clks clkn io_inv
xclkout vdd 0 clkn clko io_inv
rclk clko clk 1k

.ic v(vout)=0 v(xdut.xcore.vg)={vdd}

* probes for the windows, which .control cannot read as parameters
vwindow_dip window_dip 0 {t_dip}
vwindow_back window_back 0 {t_back}

.tran 20n {t_end} 0 100n

.control
save v(vout) v(rdy) v(xdut.cal) v(xdut.ok) v(xdut.bias_ok) v(code0) v(code1) v(code2) v(code3) v(code4) v(sat)
+ v(window_dip) v(window_back)
run
let t_dip = v(window_dip)[0]
let t_back = v(window_back)[0]
let before_from = t_dip - 10e-6
let before_at = t_dip - 2e-6
let after_at = t_back + 20e-6
let late_from = t_back + 92e-6
let late_at = t_back + 98e-6
let half = 0.9

* before the dip
meas tran vout_before avg v(vout) from=$&before_from to=$&before_at
meas tran a0 find v(code0) at=$&before_at
meas tran a1 find v(code1) at=$&before_at
meas tran a2 find v(code2) at=$&before_at
meas tran a3 find v(code3) at=$&before_at
meas tran a4 find v(code4) at=$&before_at
meas tran sat_before find v(sat) at=$&before_at

* during the dip and the recovery
meas tran vout_dip_min min v(vout) from=$&t_dip to=$&after_at
meas tran vout_recovery_max max v(vout) from=$&t_dip to=$&late_at
meas tran ok_dip_min min v(xdut.ok) from=$&t_dip to=$&t_back
meas tran bias_dip_min min v(xdut.bias_ok) from=$&t_dip to=$&t_back
meas tran cal_max max v(xdut.cal) from=$&t_back to=$&late_at
meas tran rdy_min min v(rdy) from=$&t_back to=$&late_at

* 20 us after the supply's return
meas tran vout_after find v(vout) at=$&after_at
meas tran rdy_after find v(rdy) at=$&after_at
meas tran b0 find v(code0) at=$&after_at
meas tran b1 find v(code1) at=$&after_at
meas tran b2 find v(code2) at=$&after_at
meas tran b3 find v(code3) at=$&after_at
meas tran b4 find v(code4) at=$&after_at
meas tran sat_after find v(sat) at=$&after_at

* within 100 us of the supply's return
meas tran vout_late avg v(vout) from=$&late_from to=$&late_at
meas tran rdy_late find v(rdy) at=$&late_at
meas tran c0 find v(code0) at=$&late_at
meas tran c1 find v(code1) at=$&late_at
meas tran c2 find v(code2) at=$&late_at
meas tran c3 find v(code3) at=$&late_at
meas tran c4 find v(code4) at=$&late_at
meas tran sat_late find v(sat) at=$&late_at

let code_before = (a0 gt half) + 2*(a1 gt half) + 4*(a2 gt half) + 8*(a3 gt half) + 16*(a4 gt half)
let code_after = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half)
let code_late = (c0 gt half) + 2*(c1 gt half) + 4*(c2 gt half) + 8*(c3 gt half) + 16*(c4 gt half)
let dip_code_diff = abs(code_after - code_before)
let dip_sat_diff = abs((sat_after gt half) - (sat_before gt half))
let dip_vout_shift_mv = (vout_after - vout_before)*1000
let dip_rdy = rdy_after gt half
let dip_late_shift_mv = (vout_late - vout_before)*1000
let dip_late_rdy = rdy_late gt half
let dip_late_code_diff = abs(code_late - code_before)
let dip_late_sat_diff = abs((sat_late gt half) - (sat_before gt half))
let dip_vout_max_v = vout_recovery_max
let dip_reset = rdy_min lt half
let dip_cal_rose = cal_max gt half
let dip_vout_min_v = vout_dip_min
let dip_ok_min_v = ok_dip_min
let dip_bias_ok_min_v = bias_dip_min
echo "dip_vout_shift_mv = $&dip_vout_shift_mv"
echo "dip_code_diff = $&dip_code_diff"
echo "dip_sat_diff = $&dip_sat_diff"
echo "dip_rdy = $&dip_rdy"
echo "dip_late_shift_mv = $&dip_late_shift_mv"
echo "dip_late_rdy = $&dip_late_rdy"
echo "dip_late_code_diff = $&dip_late_code_diff"
echo "dip_late_sat_diff = $&dip_late_sat_diff"
echo "dip_vout_max_v = $&dip_vout_max_v"
echo "dip_reset = $&dip_reset"
echo "dip_cal_rose = $&dip_cal_rose"
echo "dip_vout_min_v = $&dip_vout_min_v"
echo "dip_ok_min_v = $&dip_ok_min_v"
echo "dip_bias_ok_min_v = $&dip_bias_ok_min_v"
echo "code = $&code_before"
.endc
.end
