* Inulo enabled, disabled and enabled again
* Tighten reltol so the latch's last decisions do not depend on solver noise.
.options reltol=1e-4
.param iload=200u
.include $ROOT/cells/inulo_core.spice
.include $ROOT/cells/inulo_logic.spice
.include $ROOT/cells/inulo.spice
.include $ROOT/benches/include/clock_request.spice

xdut vdd 0 vout vref en clk rdy sat code0 code1 code2 code3 code4 0 0 0 0 0 0 inulo

* load, a sink that cannot pull VOUT below ground
bload vout 0 i = {iload}*tanh(max(v(vout), 0)/0.02)
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=387 l=387

* EN high, low for 30 us, high again
vdd vdd 0 {vdd}
vrefs vrefs 0 0.6
rref vrefs vref 10k
cref vref 0 1p
vens ens 0 pwl(0 0 10u 0 10.002u {vdd} 140u {vdd} 140.002u 0 170u 0 170.002u {vdd})
ren ens en 1k
* The clock stops while rdy is high, as it may in standby.
xrequest vdd 0 rdy clks clock_request
rclk clks clk 1k

* disabled state at the operating point
* The controller's outputs only take their reset levels after the first time step, so without these the
* operating point has the pass on and VOUT at the supply.
.ic v(vout)=0 v(xdut.xcore.vg)={vdd}

.control
save v(vout) v(en) v(code0) v(code1) v(code2) v(code3) v(code4)
tran 20n 300u 0 100n
let half = 0.5*v(en)[length(v(en))-1]
meas tran vout_first avg v(vout) from=130u to=140u
meas tran vout_off_max max v(vout) from=150u to=170u
meas tran vout_second avg v(vout) from=290u to=300u
meas tran a0 find v(code0) at=135u
meas tran a1 find v(code1) at=135u
meas tran a2 find v(code2) at=135u
meas tran a3 find v(code3) at=135u
meas tran a4 find v(code4) at=135u
meas tran b0 find v(code0) at=295u
meas tran b1 find v(code1) at=295u
meas tran b2 find v(code2) at=295u
meas tran b3 find v(code3) at=295u
meas tran b4 find v(code4) at=295u
let code_first = (a0 gt half) + 2*(a1 gt half) + 4*(a2 gt half) + 8*(a3 gt half) + 16*(a4 gt half)
let code_second = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half)
let recal_code_diff = abs(code_second - code_first)
let recal_shift_mv = abs(vout_second - vout_first)*1000
echo "code_first = $&code_first"
echo "code_second = $&code_second"
echo "recal_code_diff = $&recal_code_diff"
echo "recal_shift_mv = $&recal_shift_mv"
echo "vout_off_max_v = $&vout_off_max"
.endc
.end
