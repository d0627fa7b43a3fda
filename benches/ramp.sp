* Inulo with EN tied to a rising supply
* Tighten reltol so the latch's last decisions do not depend on solver noise.
.options reltol=1e-4
.param iload=50u
.param tramp=100u
* reference: vref_final, reached with time constant tau_ref from the end of the ramp (0: there from the start)
.param vref_final=0.6
.param tau_ref=0
* the run ends 110 us after the ramp and four time constants of the reference, and no sooner than 160 us, so the
* window is 45 us or more after cal falls
.param t_end={max(tramp, 50u) + 110u + 4*tau_ref}
.include $ROOT/cells/inulo_core.spice
.include $ROOT/cells/inulo_logic.spice
.include $ROOT/cells/inulo.spice
.include $ROOT/benches/include/clock_request.spice

xdut vdd 0 vout vref en clk rdy sat code0 code1 code2 code3 code4 0 0 0 0 0 0 inulo

vsense vout vload 0
bload vload 0 i = {iload}*tanh(max(v(vout), 0)/0.02)
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=387 l=387

* supply from 0 V in tramp, EN tied to it, clock buffered on the same supply and held while rdy is high
* The clock starts as the supply passes 1.3 V, below every corner's release level (1.48 V at the lowest). Until
* its first edges the controller stays in reset, and its co-simulated registers hold nothing that depends on the
* supply, so an earlier clock would only cost time steps.
* The supply is 0 V at the operating point, so the run starts from the unpowered state.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ren vdd en 1k
bvrefs vrefs 0 v = {tau_ref} > 0 ? (time > {tramp} ? {vref_final}*(1 - exp(-(time - {tramp})/{max(tau_ref, 1n)})) : 0)
+ : {vref_final}
rref vrefs vref 10k
cref vref 0 1p
xrequest vdd 0 rdy clks clock_request t_start={tramp*1.3/vdd}
xclkin vdd 0 clks clkn io_inv
xclkout vdd 0 clkn clko io_inv
rclk clko clk 1k

* second supply detector on a sensed branch of the same supply, for its current
vmon vdd vddmon 0
* its bias from a diode as ea_stage1's XMNB on 1 uA, outside the sensed branch as ib1 is
ibmon vdd ibmon 1u
xmbmon ibmon ibmon 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon vddmon 0 vref vddmon okmon ibmon supply_ok

.tran 20n {t_end} 0 100n

.control
save v(vout) v(vdd) v(vref) v(xdut.cal) v(rdy) v(xdut.ok) i(vmon) i(vsense)
run
let t_last = time[length(time)-1]
let settled_from = t_last - 15e-6
let rdy_at = t_last - 1e-6

* end of the run
meas tran vout_end avg v(vout) from=$&settled_from to=$&t_last
meas tran vref_end avg v(vref) from=$&settled_from to=$&t_last
meas tran iout_end avg i(vsense) from=$&settled_from to=$&t_last
meas tran imon avg i(vmon) from=$&settled_from to=$&t_last
meas tran rdy_last find v(rdy) at=$&rdy_at
meas tran cal_end find v(xdut.cal) at=$&rdy_at
let ramp_vout_err_mv = (vout_end - 1.2)*1000
let ramp_vref_err_mv = (vout_end - 2*vref_end)*1000
let ramp_rdy = rdy_last gt 0.9
let ramp_iout_ua = iout_end*1e6
let supply_ok_ua = imon*1e6
echo "ramp_vout_err_mv = $&ramp_vout_err_mv"
echo "ramp_vref_err_mv = $&ramp_vref_err_mv"
echo "ramp_rdy = $&ramp_rdy"
echo "ramp_iout_ua = $&ramp_iout_ua"
echo "supply_ok_ua = $&supply_ok_ua"

* release and search, where the search ran
* The release is the last rise of ok: below about 1 V the detector's output can rise for a moment before its
* comparators are biased, while the clock has not started.
if cal_end < 0.9
  meas tran t_cal when v(xdut.cal)=0.9 fall=1
  meas tran t_ok when v(xdut.ok)=0.75 rise=last
  meas tran vdd_ok find v(vdd) at=t_ok
  meas tran vref_ok find v(vref) at=t_ok
  meas tran vout_cal_max max v(vout) from=0 to=t_cal
  let ramp_t_cal_us = t_cal*1e6
  let search_release_v = vdd_ok
  let search_release_vref_v = vref_ok
  let ramp_vout_cal_max_v = vout_cal_max
  echo "ramp_t_cal_us = $&ramp_t_cal_us"
  echo "search_release_v = $&search_release_v"
  echo "search_release_vref_v = $&search_release_vref_v"
  echo "ramp_vout_cal_max_v = $&ramp_vout_cal_max_v"
end
.endc
.end
