* Inulo searching at the reset's release level
* A supply ramp of 10 ms or longer is still at the release level when the search ends. The bench ramps the
* supply until the reset is released, holds it there through the search, and steps it to the corner's level
* once rdy is high.
.options reltol=1e-4
.param iload=50u
.include $ROOT/cells/inulo_core.spice
.include $ROOT/cells/inulo_logic.spice
.include $ROOT/cells/inulo.spice
.include $ROOT/benches/include/clock_request.spice

xdut vdd 0 vout vref en clk rdy sat code0 code1 code2 code3 code4 0 0 0 0 0 0 inulo

bload vout 0 i = {iload}*tanh(max(v(vout), 0)/0.02)
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=387 l=387

* supply generator: 14 V/ms to 1.4 V, then 1 V/ms until ok rises, held there
* The ramp is an integrator whose charging current stops while ok is high, so VDD stays where the reset was
* released; rdy then starts a 1 us step to the corner's supply.
bramp 0 level i = v(xdut.ok) > 0.75 ? 0 : (v(level) < 1.4 ? 14n : 1n)
clevel level 0 1p
bstep 0 step i = v(rdy) > 0.75 ? 1u*(1 - v(step)) : 0
cstep step 0 1p
bvdd vdd 0 v = v(level) + v(step)*({vdd} - v(level))

* EN tied to the supply, clock buffered on it and held while rdy is high
ren vdd en 1k
vrefs vrefs 0 0.6
rref vrefs vref 10k
cref vref 0 1p
xrequest vdd 0 rdy clks clock_request
xclkin vdd 0 clks clkn io_inv
xclkout vdd 0 clkn clko io_inv
rclk clko clk 1k

.ic v(level)=0 v(step)=0

.control
save v(vout) v(vdd) v(xdut.cal) v(rdy) v(xdut.ok) v(level)
tran 20n 330u 0 100n
let half = 0.75
meas tran t_ok when v(xdut.ok)=half rise=1
meas tran t_cal when v(xdut.cal)=half fall=1
meas tran t_rdy when v(rdy)=half rise=1
meas tran vdd_release find v(vdd) at=t_ok
meas tran vdd_cal_min min v(vdd) from=t_ok to=t_cal
meas tran vdd_cal_max max v(vdd) from=t_ok to=t_cal
meas tran vdd_end find v(vdd) at=330u
meas tran vout_end avg v(vout) from=315u to=330u
let hold_release_v = vdd_release
let hold_drift_mv = (vdd_cal_max - vdd_cal_min)*1000
let hold_vout_err_mv = (vout_end - 1.2)*1000
let hold_step_to_v = vdd_end
echo "hold_release_v = $&hold_release_v"
echo "hold_drift_mv = $&hold_drift_mv"
echo "hold_vout_err_mv = $&hold_vout_err_mv"
echo "hold_step_to_v = $&hold_step_to_v"
.endc
.end
