* Inulo with an offset source at the input pair's FB-side gates
* The offset bench's script puts the source {vos} between fbg and the gates of the FB-side input fingers.
* Tighten reltol so the latch's last decisions do not depend on solver noise.
.options reltol=1e-4
.param iload=50u
.param vos=0
.include $ROOT/cells/inulo_core.spice
.include $ROOT/cells/inulo_logic.spice
.include $ROOT/cells/inulo.spice
.include $ROOT/benches/include/clock_request.spice

xdut vdd 0 vout vref en clk rdy sat code0 code1 code2 code3 code4 0 0 0 0 0 0 inulo

* load, a sink that cannot pull VOUT below ground
bload vout 0 i = {iload}*tanh(max(v(vout), 0)/0.02)
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=387 l=387

* supply, reference, enable and clock through source impedances
vdd vdd 0 {vdd}
vrefs vrefs 0 0.6
rref vrefs vref 10k
cref vref 0 1p
vens ens 0 pwl(0 0 10u 0 10.002u {vdd})
ren ens en 1k
* The clock stops while rdy is high, as it may in standby.
xrequest vdd 0 rdy clks clock_request
rclk clks clk 1k

* disabled state at the operating point
.ic v(vout)=0 v(xdut.xcore.vg)={vdd}

.control
save v(vout) v(en) v(rdy) v(sat) v(code0) v(code1) v(code2) v(code3) v(code4)
tran 20n 100u 0 100n
let half = 0.5*v(en)[length(v(en))-1]
meas tran t_en when v(en)=half rise=1
meas tran t_rdy when v(rdy)=half rise=1
meas tran vout_end avg v(vout) from=90u to=99u
meas tran rdy_end find v(rdy) at=99u
meas tran sat_end find v(sat) at=99u
meas tran b0 find v(code0) at=99u
meas tran b1 find v(code1) at=99u
meas tran b2 find v(code2) at=99u
meas tran b3 find v(code3) at=99u
meas tran b4 find v(code4) at=99u
let offset_err_mv = (vout_end - 1.2)*1000
let offset_vout_v = vout_end
let code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half)
let code_from_end = (code lt 16)*code + (code ge 16)*(31 - code)
let sat = sat_end gt half
let rdy = rdy_end gt half
let t_rdy_us = (t_rdy - t_en)*1e6
echo "offset_err_mv = $&offset_err_mv"
echo "offset_vout_v = $&offset_vout_v"
echo "code = $&code"
echo "code_from_end = $&code_from_end"
echo "sat = $&sat"
echo "rdy = $&rdy"
echo "t_rdy_us = $&t_rdy_us"
.endc
.end
