* Inulo from enable to calibrated regulation
* Tighten reltol so the latch's last decisions do not depend on solver noise.
.options reltol=1e-4
.param iload=50u
* The clock stops low 90 periods after EN, about 20 us after rdy, as in standby; the windows below follow the
* clock's period, so one deck serves the clock range.
.param fclk=1meg
.param period={1/fclk}
.param t_stop={10u + 90*period}
.param t_sel={t_stop + 30u}
.param t_end={t_sel + 30u}
.include $ROOT/cells/inulo_core.spice
.include $ROOT/cells/inulo_logic.spice
.include $ROOT/benches/include/code_select.spice

* the macro's two halves, with the code lines brought out so that the run can end at code 15, the untrimmed one
xcore vdd 0 vout vref en cal calb clamp clampb strobe c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b cmpa ok bias_ok inulo_core
xlogic vdd 0 en clk bias_ok ok cmpa cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b rdy
+ sat code0 code1 code2 code3 code4 0 0 0 0 0 0 inulo_logic
xselect vdd 0 sel d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b code_select
vsel sel 0 pwl(0 0 {t_sel} 0 {t_sel + 0.1u} {vdd})

* load, a sink that cannot pull VOUT below ground while the pass is held
vsense vout vload 0
bload vload 0 i = {iload}*tanh(max(v(vout), 0)/0.02)
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=387 l=387

* supply, reference, enable and clock through source impedances
vdd vdd 0 {vdd}
vrefs vrefs 0 0.6
rref vrefs vref 10k
cref vref 0 1p
vens ens 0 pwl(0 0 10u 0 10.002u {vdd})
ren ens en 1k
vclks clks 0 pulse(0 {vdd} {period/2} 2n 2n {period/2 - 2n} {period} {(t_stop - period/2)/period})
rclk clks clk 1k

* disabled state at the operating point
* The controller's outputs only take their reset levels after the first time step, so without these the
* operating point has the pass on and VOUT at the supply.
.ic v(vout)=0 v(xcore.vg)={vdd}

.tran 20n {t_end} 0 100n
* probes for the windows, which .control cannot read as parameters
vwindow_stop window_stop 0 {t_stop}
vwindow_period window_period 0 {period}

.control
save v(vout) v(en) v(clk) i(vdd) i(vsense) v(cal) v(rdy) v(sat) v(code0) v(code1) v(code2) v(code3) v(code4) v(window_stop) v(window_period)
run
let t_stop = v(window_stop)[0]
let period = v(window_period)[0]
let clocked_from = 10e-6 + 80*period
let clocked_to = 10e-6 + 88*period
let stopped_from = t_stop + 15e-6
let stopped_to = t_stop + 25e-6
let stopped_at = t_stop + 20e-6
let select_at = t_stop + 30e-6
let held_from = select_at + 20e-6
let held_to = select_at + 30e-6
wrdata enable.txt v(en) v(cal) v(rdy) v(vout)
let half = 0.5*v(en)[length(v(en))-1]
meas tran t_en when v(en)=half rise=1
meas tran t_cal when v(cal)=half fall=1
meas tran t_rdy when v(rdy)=half rise=1
meas tran vout_cal_max max v(vout) from=t_en to=t_cal
meas tran vout_peak max v(vout) from=t_cal to=$&select_at
let err = abs(v(vout) - 1.2)
meas tran t_settle when err=0.01 cross=last from=t_en to=$&select_at

* calibrated, clock running
meas tran vout_clocked avg v(vout) from=$&clocked_from to=$&clocked_to
meas tran ivdd_clocked avg i(vdd) from=$&clocked_from to=$&clocked_to
meas tran iload_clocked avg i(vsense) from=$&clocked_from to=$&clocked_to

* calibrated, clock stopped
meas tran t_clock_stop when v(clk)=half fall=last
meas tran vout_final avg v(vout) from=$&stopped_from to=$&stopped_to
meas tran ivdd avg i(vdd) from=$&stopped_from to=$&stopped_to
meas tran iload_avg avg i(vsense) from=$&stopped_from to=$&stopped_to
meas tran b0 find v(code0) at=$&stopped_at
meas tran b1 find v(code1) at=$&stopped_at
meas tran b2 find v(code2) at=$&stopped_at
meas tran b3 find v(code3) at=$&stopped_at
meas tran b4 find v(code4) at=$&stopped_at
meas tran sat_level find v(sat) at=$&stopped_at

* same sample held at code 15, where the running DAC adds nothing
meas tran vout_held avg v(vout) from=$&held_from to=$&held_to

let t_reg_us = (t_settle - t_en)*1e6
let t_rdy_us = (t_rdy - t_en)*1e6
let rdy_margin_us = (t_rdy - t_settle)*1e6
let vout_err_mv = (vout_final - 1.2)*1000
let vout_untrim_mv = (vout_held - 1.2)*1000
let vout_clocked_mv = (vout_clocked - 1.2)*1000
let iq_ua = (-ivdd_clocked - iload_clocked)*1e6
let iq_stopped_ua = (-ivdd - iload_avg)*1e6
let clock_stop_after_rdy_us = (t_clock_stop - t_rdy)*1e6
let code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half)
echo "vout_err_mv = $&vout_err_mv"
echo "vout_untrim_mv = $&vout_untrim_mv"
echo "t_reg_us = $&t_reg_us"
echo "t_rdy_us = $&t_rdy_us"
echo "vout_clocked_mv = $&vout_clocked_mv"
echo "iq_ua = $&iq_ua"
echo "iq_stopped_ua = $&iq_stopped_ua"
echo "clock_stop_after_rdy_us = $&clock_stop_after_rdy_us"
echo "code = $&code"
let sat = sat_level gt half
echo "sat = $&sat"
echo "rdy_margin_us = $&rdy_margin_us"
echo "vout_cal_max_v = $&vout_cal_max"
echo "vout_peak_v = $&vout_peak"
.endc
.end
