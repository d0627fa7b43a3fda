* Inulo restarted from a stored code, then from codes 0 and 31
* Tighten reltol so the latch's last decisions do not depend on solver noise.
.options reltol=1e-4
.param iload=50u
.include $ROOT/cells/inulo_core.spice
.include $ROOT/cells/inulo_logic.spice
.include $ROOT/cells/inulo.spice
.include $ROOT/benches/include/clock_request.spice

xdut vdd 0 vout vref en clk rdy sat code0 code1 code2 code3 code4 load code_in0 code_in1 code_in2 code_in3
+ code_in4 inulo

* load, a sink that cannot pull VOUT below ground
bload vout 0 i = {iload}*tanh(max(v(vout), 0)/0.02)
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=387 l=387

* supply, reference and clock through source impedances
vdd vdd 0 {vdd}
vrefs vrefs 0 0.6
rref vrefs vref 10k
cref vref 0 1p
* The clock stops while rdy is high, as it may in standby.
xrequest vdd 0 rdy clks clock_request
rclk clks clk 1k

* EN: a search at 10 us, the stored code at 100 us, code 0 at 150 us, code 31 at 190 us
vens ens 0 pwl(0 0 10u 0 10.002u {vdd} 90u {vdd} 90.002u 0 100u 0 100.002u {vdd} 140u {vdd} 140.002u 0
+ 150u 0 150.002u {vdd} 180u {vdd} 180.002u 0 190u 0 190.002u {vdd})
ren ens en 1k

* load, high from 95 us
vload load 0 pwl(0 0 95u 0 95.002u {vdd})

* store, the code at the pins taken into the always-on domain at 85 us
vstore store 0 pwl(0 0 85u 0 85.002u {vdd} 86u {vdd} 86.002u 0)
.model take sw vt={0.5*vdd} vh=0.1 ron=1k roff=1e12
s0 code0 held0 store 0 take
s1 code1 held1 store 0 take
s2 code2 held2 store 0 take
s3 code3 held3 store 0 take
s4 code4 held4 store 0 take
ch0 held0 0 1p
ch1 held1 0 1p
ch2 held2 0 1p
ch3 held3 0 1p
ch4 held4 0 1p

* code_in: the held code, then 0 from 145 us, then 31 from 185 us
vfixed fixed 0 pwl(0 0 145u 0 145.002u 1)
vall all 0 pwl(0 0 185u 0 185.002u 1)
bin0 code_in0 0 v = v(held0)*(1 - v(fixed)) + {vdd}*v(all)
bin1 code_in1 0 v = v(held1)*(1 - v(fixed)) + {vdd}*v(all)
bin2 code_in2 0 v = v(held2)*(1 - v(fixed)) + {vdd}*v(all)
bin3 code_in3 0 v = v(held3)*(1 - v(fixed)) + {vdd}*v(all)
bin4 code_in4 0 v = v(held4)*(1 - v(fixed)) + {vdd}*v(all)

* disabled state at the operating point
.ic v(vout)=0 v(xdut.xcore.vg)={vdd}

.control
save v(vout) v(en) v(load) v(rdy) v(sat) v(xdut.cal) v(code0) v(code1) v(code2) v(code3) v(code4)
tran 20n 220u 0 100n
wrdata stored.txt v(en) v(xdut.cal) v(rdy) v(vout) v(load)
let half = 0.5*v(en)[length(v(en))-1]

* after the search
meas tran vout_search avg v(vout) from=75u to=85u
meas tran a0 find v(code0) at=84u
meas tran a1 find v(code1) at=84u
meas tran a2 find v(code2) at=84u
meas tran a3 find v(code3) at=84u
meas tran a4 find v(code4) at=84u

* from the stored code
meas tran t_en when v(en)=half rise=2
meas tran t_cal when v(xdut.cal)=half fall=2
meas tran t_rdy when v(rdy)=half rise=2
let err = abs(v(vout) - 1.2)
meas tran t_settle when err=0.01 cross=last from=100u to=139u
meas tran vout_peak max v(vout) from=100u to=139u
meas tran vout_stored avg v(vout) from=130u to=139u
meas tran b0 find v(code0) at=138u
meas tran b1 find v(code1) at=138u
meas tran b2 find v(code2) at=138u
meas tran b3 find v(code3) at=138u
meas tran b4 find v(code4) at=138u
meas tran sat_stored find v(sat) at=138u

* codes 0 and 31
meas tran vout_code0 avg v(vout) from=172u to=179u
meas tran vout_code31 avg v(vout) from=212u to=219u

let code_search = (a0 gt half) + 2*(a1 gt half) + 4*(a2 gt half) + 8*(a3 gt half) + 16*(a4 gt half)
let code_stored = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half)
let search_err_mv = (vout_search - 1.2)*1000
let stored_err_mv = (vout_stored - 1.2)*1000
let stored_diff_mv = abs(stored_err_mv - search_err_mv)
let stored_code_diff = abs(code_stored - code_search)
let stored_t_reg_us = (t_settle - t_en)*1e6
let stored_t_cal_us = (t_cal - t_en)*1e6
let stored_t_rdy_us = (t_rdy - t_en)*1e6
let stored_rdy_margin_us = (t_rdy - t_settle)*1e6
let stored_sat = sat_stored gt half
let stored_vout_peak_v = vout_peak
let code0_vout_v = vout_code0
let code31_vout_v = vout_code31
let span_out_mv = abs(vout_code31 - vout_code0)*1000/2
echo "code = $&code_search"
echo "search_err_mv = $&search_err_mv"
echo "stored_err_mv = $&stored_err_mv"
echo "stored_diff_mv = $&stored_diff_mv"
echo "stored_code_diff = $&stored_code_diff"
echo "stored_t_reg_us = $&stored_t_reg_us"
echo "stored_t_cal_us = $&stored_t_cal_us"
echo "stored_t_rdy_us = $&stored_t_rdy_us"
echo "stored_rdy_margin_us = $&stored_rdy_margin_us"
echo "stored_sat = $&stored_sat"
echo "stored_vout_peak_v = $&stored_vout_peak_v"
echo "code0_vout_v = $&code0_vout_v"
echo "code31_vout_v = $&code31_vout_v"
echo "span_out_mv = $&span_out_mv"
.endc
.end
