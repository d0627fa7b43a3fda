* StrongARM latch at the first stage's mirror line
.param cm=1.0 overdrive=0.2m code=16

* Tighten the tolerances, because at ngspice's defaults the Newton error on the 1.8 V nodes exceeds
* the overdrive and decisions below about 30 mV come out at random; reltol=1e-4 still fails at ff.
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* Supplies
Vdd vdd 0 {vdd}
Vlatch vdd_latch 0 {vdd}

* Blocks that set VPM, held in cal with V1 clamped to VT, first trial code
xbias vdd 0 en vref ib1 iu ok vix vix bias_ref
xdac vdd 0 d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b folda foldb iu cal calb trim_dac
xs1 vdd 0 fb vref cal calb clamp clampb v1 vpm folda foldb ib1 ea_stage1
xs2 vdd 0 v1 vpm vg cal ea_stage2
xcc vdd 0 v1 vout vpm cal calb miller_cap
xpf vdd 0 vg vout fb calb pass_fb
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=387 l=387

* Reference and enable through their source impedances
vrefs vrefs 0 0.6
rref vrefs vref 10k
cref vref 0 1p
ren en vdd 1k

* Controller lines through the logic's output buffers
vcal cal_source 0 {vdd}
rcal cal_source cal_level 1k
xcal_out vdd 0 cal_level cal io_buf
xcalb_out vdd 0 cal_level calb io_inv
rclamp cal_source clamp_level 1k
xclamp_out vdd 0 clamp_level clamp io_buf
xclampb_out vdd 0 clamp_level clampb io_inv
vb0 b0_source 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vb1 b1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb3 b3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb4 b4_source 0 {vdd*(floor(code/16) - 2*floor(code/32))}
rb0 b0_source b0 1k
rb1 b1_source b1 1k
rb2 b2_source b2 1k
rb3 b3_source b3 1k
rb4 b4_source b4 1k
xd0 vdd 0 b0 d0 io_buf
xd1 vdd 0 b1 d1 io_buf
xd2 vdd 0 b2 d2 io_buf
xd3 vdd 0 b3 d3 io_buf
xd4 vdd 0 b4 d4 io_buf
xd0b vdd 0 b0 d0b io_inv
xd1b vdd 0 b1 d1b io_inv
xd2b vdd 0 b2 d2b io_inv
xd3b vdd 0 b3 d3b io_inv
xd4b vdd 0 b4 d4b io_inv

* Amplifier output and reference through their source impedance, both at VPM
Vinp inp_source 0 pwl(0 {cm-overdrive/2} 450n {cm-overdrive/2} 451n {cm+overdrive/2}
+ 850n {cm+overdrive/2} 851n {cm-overdrive/2} 1250n {cm-overdrive/2} 1251n {cm+overdrive/2}
+ 1650n {cm+overdrive/2} 1651n {cm-overdrive/2}) ac 0.5
Vinn inn_source 0 pwl(0 {cm+overdrive/2} 450n {cm+overdrive/2} 451n {cm-overdrive/2}
+ 850n {cm-overdrive/2} 851n {cm+overdrive/2} 1250n {cm+overdrive/2} 1251n {cm-overdrive/2}
+ 1650n {cm-overdrive/2} 1651n {cm+overdrive/2}) ac 0.5 180
Rinp inp_source inp 100k
Cinp inp 0 0.15p
Rinn inn_source inn 100k
Cinn inn 0 0.15p

* Strobe through the logic's output buffer
Vstrobe strobe_source 0 pulse(0 {vdd} 200n 2n 2n 198n 400n)
Rstrobe strobe_source strobe_in 1k
Xstrobe vdd 0 strobe_in clk io_buf

* Latch and its loads
Xlatch vdd_latch 0 inp inn clk vdd q qb sa_latch
Xq_load vdd 0 q q_out io_buf
Xqb_load vdd 0 qb qb_out io_buf
Cq_out q_out 0 5f
Cqb_out qb_out 0 5f

.control
* Take VPM from the blocks' operating point
save v(vpm) v(inp) v(inn)
op
let vpm_v = v(vpm)
echo "vpm_v = $&vpm_v"
alterparam cm = $&vpm_v
reset

* Preamplifier gain at VPM, with the latch in reset
save v(inp) v(inn) v(xlatch.ap) v(xlatch.an)
ac lin 1 1k 1k
let preamp_gain = mag(v(xlatch.an) - v(xlatch.ap)) / mag(v(inp) - v(inn))
print preamp_gain

save v(vdd) v(inp) v(clk) v(q) v(qb) i(Vlatch)
tran 0.1n 2200n
let half = v(vdd)[0] / 2

* Resolution of each strobe after the first
meas tran clk2 when v(clk)=$&half rise=1 td=500n
meas tran q2 when v(q)=$&half rise=1 td=500n
meas tran clk3 when v(clk)=$&half rise=1 td=900n
meas tran q3 when v(q)=$&half fall=1 td=900n
meas tran clk4 when v(clk)=$&half rise=1 td=1300n
meas tran q4 when v(q)=$&half rise=1 td=1300n
meas tran clk5 when v(clk)=$&half rise=1 td=1700n
meas tran q5 when v(q)=$&half fall=1 td=1700n
let resolve = max(max(q2-clk2, q3-clk3), max(q4-clk4, q5-clk5))
let resolve_ns = resolve * 1e9
echo "resolve_ns = $&resolve_ns"

* Decisions held through reset
meas tran held1 find v(q) at=590n
meas tran held2 find v(q) at=990n
meas tran held3 find v(q) at=1390n
meas tran held4 find v(q) at=1790n
meas tran held5 find v(q) at=2190n
let q_ok = (held1 lt half) * (held2 gt half) * (held3 lt half) * (held4 gt half) * (held5 lt half)
echo "q_ok = $&q_ok"

* Supply current, resolved and in reset, with the preamplifier on
meas tran idle_resolved avg i(Vlatch) from=1150n to=1190n
meas tran idle_reset avg i(Vlatch) from=1350n to=1390n
let idle = max(abs(idle_resolved), abs(idle_reset)) * 1e9
echo "idle_na = $&idle"

* Kickback on the high-impedance input
meas tran inp_before find v(inp) at=595n
meas tran inp_high max v(inp) from=600n to=840n
meas tran inp_low min v(inp) from=600n to=840n
let kick = max(inp_high - inp_before, inp_before - inp_low) * 1e3
echo "kick_mv = $&kick"
.endc
.end
