* VREF-present level of the supply detector, at the corner's supply
* The bias reference starts at a steady supply with VREF at 0 V, then VREF rises slowly to 0.6 V and falls back.
.param t_on=30u
.param t_ramp=200u
.param t_hold=20u
.param t_end={t_on + 2*t_ramp + t_hold + 10u}

* supply, enable, and VREF through its source impedance
vdd vdd 0 {vdd}
vens ens 0 pwl(0 0 2u 0 2.02u {vdd})
ren ens en 1k
vrefs vrefs 0 pwl(0 0 {t_on} 0 {t_on + t_ramp} 0.6 {t_on + t_ramp + t_hold} 0.6 {t_on + 2*t_ramp + t_hold} 0)
rref vrefs vref 10k
cref vref 0 1p

* bias reference, trim DAC at code 16 and first stage in cal, so that ib1 is loaded as in the macro
xbias vdd 0 en vref ib1 iu bias_ok vix vix bias_ref
xdac vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 folda foldb iu vdd 0 trim_dac
xs1 vdd 0 fb vref vdd 0 vdd 0 v1 vpm folda foldb ib1 ea_stage1
rfb fb 0 100k

* the detector, biased from ib1
xsup vdd 0 vref bias_ok ok ib1 supply_ok

.tran 50n {t_end} 0 200n
* probes for the windows, which .control cannot read as parameters
vwindow_on window_on 0 {t_on}
vwindow_top window_top 0 {t_on + t_ramp}

.control
save v(vdd) v(vref) v(ok) v(bias_ok) v(window_on) v(window_top)
run
let t_on = v(window_on)[0]
let t_top = v(window_top)[0]
let half = 0.5*v(vdd)[0]
meas tran t_bias when v(bias_ok)=half rise=1
let held_from = t_bias + 5e-6
* ok with the bias running and VREF still at 0 V
meas tran ok_vref0 max v(ok) from=$&held_from to=$&t_on
* VREF where ok rises on the way up, and where it falls on the way down
meas tran t_present when v(ok)=half rise=1 from=$&t_on
meas tran vref_up find v(vref) at=t_present
meas tran t_absent when v(ok)=half fall=1 from=$&t_top
meas tran vref_down find v(vref) at=t_absent
let vref_present_v = vref_up
let vref_absent_v = vref_down
let ok_vref0_v = ok_vref0
echo "vref_present_v = $&vref_present_v"
echo "vref_absent_v = $&vref_absent_v"
echo "ok_vref0_v = $&ok_vref0_v"
.endc
.end
