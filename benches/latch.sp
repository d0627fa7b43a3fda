* StrongARM latch resolution
.param cm_low=1.0 cm_high=1.35 overdrive=0.2m

* Tighten the tolerances, because at ngspice's defaults the Newton error on the 1.8 V nodes exceeds
* the overdrive and decisions below about 30 mV come out at random; reltol=1e-4 still fails at ff.
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* Supplies
Vdd vdd 0 {vdd}
Vlatch vdd_latch 0 {vdd}

* Amplifier output and reference through their source impedance
Vinp inp_source 0 pwl(0 {cm_low-overdrive/2} 450n {cm_low-overdrive/2} 451n {cm_low+overdrive/2}
+ 850n {cm_low+overdrive/2} 851n {cm_low-overdrive/2} 1250n {cm_low-overdrive/2} 1251n {cm_high+overdrive/2}
+ 1650n {cm_high+overdrive/2} 1651n {cm_high-overdrive/2})
Vinn inn_source 0 pwl(0 {cm_low+overdrive/2} 450n {cm_low+overdrive/2} 451n {cm_low-overdrive/2}
+ 850n {cm_low-overdrive/2} 851n {cm_low+overdrive/2} 1250n {cm_low+overdrive/2} 1251n {cm_high-overdrive/2}
+ 1650n {cm_high-overdrive/2} 1651n {cm_high+overdrive/2})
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

* Idle supply current, resolved and in reset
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
