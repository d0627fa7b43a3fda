* Controller co-simulation smoke test
.include $ROOT/cells/inulo_logic.spice
.param unit=640k

* Tighten reltol so the latch decides correctly down to about 1 mV, since at the default it can
* decide wrongly up to about 30 mV.
.options reltol=1e-4

* Supply
Vdd vdd 0 {vdd}

* Enable, clock and bias flag through their source impedance
Ven en_source 0 pwl(0 0 2u 0 2.002u {vdd})
Ren en_source en 1k
Vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_source clk 1k
Vok ok_source 0 pwl(0 0 8u 0 8.002u {vdd})
Rok ok_source ok 1k

* Controller
Xlogic vdd 0 en clk ok ok cmpa cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b rdy inulo_logic

* Output loads
Ccal cal 0 50f
Ccalb calb 0 50f
Cclamp clamp 0 50f
Cclampb clampb 0 50f
Cstrobe strobe 0 50f
Crdy rdy 0 50f
Cd0 d0 0 50f
Cd1 d1 0 50f
Cd2 d2 0 50f
Cd3 d3 0 50f
Cd4 d4 0 50f
Cd0b d0b 0 50f
Cd1b d1b 0 50f
Cd2b d2b 0 50f
Cd3b d3b 0 50f
Cd4b d4b 0 50f

* Stand-in amplifier
* V1 rises by 0.195 vdd over the 32 codes and crosses VT half-way between codes 21 and 22, so the
* search must end on 21 at any supply.
Rweight0 d0 v1_sum {unit}
Rweight1 d1 v1_sum {unit/2}
Rweight2 d2 v1_sum {unit/4}
Rweight3 d3 v1_sum {unit/8}
Rweight4 d4 v1_sum {unit/16}
Rv1_up vdd v1_sum {unit/88}
Rv1_down v1_sum 0 {unit/40}
Rv1 v1_sum v1 100k
Cv1 v1 0 0.15p
Rvt_up vdd vt_sum 49.5k
Rvt_down vt_sum 0 109.5k
Rvt vt_sum vt 10k
Cvt vt 0 0.15p

* Latch and its loads
Xlatch vdd 0 v1 vt strobe cal cmpa cmp_complement sa_latch
Xcomplement_load vdd 0 cmp_complement cmp_complement_out io_buf

.control
save v(vdd) v(cal) v(rdy) v(d0) v(d1) v(d2) v(d3) v(d4)
tran 10n 100u
let half = v(vdd)[0] / 2

* Code at the end
meas tran bit0 find v(d0) at=99.5u
meas tran bit1 find v(d1) at=99.5u
meas tran bit2 find v(d2) at=99.5u
meas tran bit3 find v(d3) at=99.5u
meas tran bit4 find v(d4) at=99.5u
let code_found = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half) + 16 * (bit4 gt half)
echo "code_found = $&code_found"

* Hand-over and ready
meas tran cal_fall when v(cal)=$&half fall=1 td=1u
meas tran rdy_rise when v(rdy)=$&half rise=1 td=1u
let t_cal_fall_us = cal_fall * 1e6
let t_rdy_us = rdy_rise * 1e6
echo "t_cal_fall_us = $&t_cal_fall_us"
echo "t_rdy_us = $&t_rdy_us"
.endc
.end
