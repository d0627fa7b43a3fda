* Inulo from enable to calibrated regulation
* Tighten reltol so the latch's last decisions do not depend on solver noise.
.options reltol=1e-4
.param iload=50u
* The clock stops low at 111 us, about 10 us after rdy, as in standby.
.param clock_cycles=111
.include $ROOT/cells/inulo_core.spice
.include $ROOT/cells/inulo_logic.spice
.include $ROOT/benches/include/code_select.spice

* the macro's two halves, with the code lines brought out so that the run can end at code 15, the untrimmed one
xcore vdd 0 vout vref en cal calb clamp clampb strobe c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b cmpa ok inulo_core
xlogic vdd 0 en clk ok cmpa cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b rdy inulo_logic
xselect vdd 0 sel d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b code_select
vsel sel 0 pwl(0 0 145u 0 145.1u {vdd})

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
vclks clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u {clock_cycles})
rclk clks clk 1k

* disabled state at the operating point
* The controller's outputs only take their reset levels after the first time step, so without these the
* operating point has the pass on and VOUT at the supply.
.ic v(vout)=0 v(xcore.vg)={vdd}

.control
save v(vout) v(en) v(clk) i(vdd) i(vsense) v(cal) v(rdy) v(d0) v(d1) v(d2) v(d3) v(d4)
tran 20n 175u 0 20n
wrdata enable.txt v(en) v(cal) v(rdy) v(vout)
let half = 0.5*v(en)[length(v(en))-1]
meas tran t_en when v(en)=half rise=1
meas tran t_cal when v(cal)=half fall=1
meas tran t_rdy when v(rdy)=half rise=1
meas tran vout_cal_max max v(vout) from=t_en to=t_cal
meas tran vout_peak max v(vout) from=t_cal to=145u
let err = abs(v(vout) - 1.2)
meas tran t_settle when err=0.01 cross=last from=t_en to=145u

* calibrated, clock running
meas tran vout_clocked avg v(vout) from=103u to=110u
meas tran ivdd_clocked avg i(vdd) from=103u to=110u
meas tran iload_clocked avg i(vsense) from=103u to=110u

* calibrated, clock stopped
meas tran t_clock_stop when v(clk)=half fall=last
meas tran vout_final avg v(vout) from=130u to=140u
meas tran ivdd avg i(vdd) from=130u to=140u
meas tran iload_avg avg i(vsense) from=130u to=140u
meas tran b0 find v(d0) at=135u
meas tran b1 find v(d1) at=135u
meas tran b2 find v(d2) at=135u
meas tran b3 find v(d3) at=135u
meas tran b4 find v(d4) at=135u

* same sample held at code 15, where the running DAC adds nothing
meas tran vout_held avg v(vout) from=165u to=175u

let t_reg_us = (t_settle - t_en)*1e6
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
echo "vout_clocked_mv = $&vout_clocked_mv"
echo "iq_ua = $&iq_ua"
echo "iq_stopped_ua = $&iq_stopped_ua"
echo "clock_stop_after_rdy_us = $&clock_stop_after_rdy_us"
echo "code = $&code"
echo "rdy_margin_us = $&rdy_margin_us"
echo "vout_cal_max_v = $&vout_cal_max"
echo "vout_peak_v = $&vout_peak"
.endc
.end
