* Inulo through a supply dip with the clock stopped
.options reltol=1e-4
.param iload=50u
.param vdip=1.4
.include $ROOT/cells/inulo_core.spice
.include $ROOT/cells/inulo_logic.spice
.include $ROOT/cells/inulo.spice

xdut vdd 0 vout vref en clk rdy sat code0 code1 code2 code3 code4 0 0 0 0 0 0 inulo

bload vout 0 i = {iload}*tanh(max(v(vout), 0)/0.02)
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=387 l=387

* supply dip to vdip at 120 us, 1 us edges, 5 us low
vdd vdd 0 pwl(0 {vdd} 120u {vdd} 121u {vdip} 126u {vdip} 127u {vdd})

* EN at 10 us; the clock stops low at 100 us, after rdy
vrefs vrefs 0 0.6
rref vrefs vref 10k
cref vref 0 1p
vens ens 0 pwl(0 0 10u 0 10.002u {vdd})
ren ens en 1k
vclks clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u 100)
rclk clks clk 1k

.ic v(vout)=0 v(xdut.xcore.vg)={vdd}

.control
save v(vout) v(rdy) v(xdut.cal) v(xdut.ok) v(xdut.bias_ok) v(code0) v(code1) v(code2) v(code3) v(code4) v(sat)
tran 20n 160u 0 100n
let half = 0.9

* before the dip
meas tran vout_before avg v(vout) from=110u to=119u
meas tran a0 find v(code0) at=118u
meas tran a1 find v(code1) at=118u
meas tran a2 find v(code2) at=118u
meas tran a3 find v(code3) at=118u
meas tran a4 find v(code4) at=118u
meas tran sat_before find v(sat) at=118u

* during the dip
meas tran vout_dip_min min v(vout) from=120u to=147u
meas tran ok_dip_min min v(xdut.ok) from=120u to=127u
meas tran bias_dip_min min v(xdut.bias_ok) from=120u to=127u
meas tran cal_max max v(xdut.cal) from=120u to=160u

* 20 us after the dip
meas tran vout_after find v(vout) at=147u
meas tran rdy_after find v(rdy) at=147u
meas tran b0 find v(code0) at=150u
meas tran b1 find v(code1) at=150u
meas tran b2 find v(code2) at=150u
meas tran b3 find v(code3) at=150u
meas tran b4 find v(code4) at=150u
meas tran sat_after find v(sat) at=150u

let code_before = (a0 gt half) + 2*(a1 gt half) + 4*(a2 gt half) + 8*(a3 gt half) + 16*(a4 gt half)
let code_after = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half)
let dip_code_diff = abs(code_after - code_before)
let dip_sat_diff = abs((sat_after gt half) - (sat_before gt half))
let dip_vout_shift_mv = (vout_after - vout_before)*1000
let dip_vout_min_v = vout_dip_min
let dip_rdy = rdy_after gt half
let dip_cal_rose = cal_max gt half
let dip_ok_min_v = ok_dip_min
let dip_bias_ok_min_v = bias_dip_min
echo "dip_vout_shift_mv = $&dip_vout_shift_mv"
echo "dip_code_diff = $&dip_code_diff"
echo "dip_sat_diff = $&dip_sat_diff"
echo "dip_rdy = $&dip_rdy"
echo "dip_cal_rose = $&dip_cal_rose"
echo "dip_vout_min_v = $&dip_vout_min_v"
echo "dip_ok_min_v = $&dip_ok_min_v"
echo "dip_bias_ok_min_v = $&dip_bias_ok_min_v"
echo "code = $&code_before"
.endc
.end
