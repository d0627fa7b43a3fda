* Inulo pass device held off
* VOUT is held at ground by the bench, so the divider and Cff carry nothing and the current out of the pin is
* the pass device's own. A load that shrinks with VOUT would absorb a partial turn-on instead.
.options reltol=1e-4
.include $ROOT/cells/inulo_core.spice
.include $ROOT/cells/inulo_logic.spice
.include $ROOT/cells/inulo.spice
.include $ROOT/benches/include/clock_request.spice

xdut vdd 0 vout vref en clk rdy sat code0 code1 code2 code3 code4 0 0 0 0 0 0 inulo

* output held at ground through the ammeter
vpin vout 0 0

* pin current through a 1 us filter, 1 V per uA
* The filter keeps Cc's charge at the bias start-up, which is no pass current, out of the peak.
fpin 0 pin_ua vpin 1
rpin pin_ua 0 1meg
cpin pin_ua 0 1p

* EN low for 120 us, then the search
* The disabled window is the last 20 us before EN, because the nodes that float while disabled settle from the
* operating point for tens of microseconds, and their charge reaches the pin through Cc.
vdd vdd 0 {vdd}
vrefs vrefs 0 0.6
rref vrefs vref 10k
cref vref 0 1p
vens ens 0 pwl(0 0 120u 0 120.002u {vdd})
ren ens en 1k
* the clock starts shortly before EN, as the controller is held in reset until then
xrequest vdd 0 rdy clks clock_request t_start=118u
rclk clks clk 1k

.ic v(xdut.xcore.vg)={vdd}

.control
save v(en) v(xdut.cal) v(pin_ua)
tran 20n 190u 0 100n
let half = 0.5*v(en)[length(v(en))-1]
meas tran t_en when v(en)=half rise=1
meas tran t_cal when v(xdut.cal)=half fall=1
let search_from = t_en + 20e-6
meas tran off_peak max v(pin_ua) from=100u to=t_en
meas tran cal_peak max v(pin_ua) from=$&search_from to=t_cal
let pass_off_ua = off_peak
let pass_cal_ua = cal_peak
echo "pass_off_ua = $&pass_off_ua"
echo "pass_cal_ua = $&pass_cal_ua"
.endc
.end
