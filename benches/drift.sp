* Trim found at one end of the temperature range, run at the other
.param code=0
.include $ROOT/benches/include/nulling.spice

.control
* Each op opens a new plot, so the figures are carried between them as variables.

* offset and step at -20 C
option temp=-20
op
let vx = v(fb) - v(vref)
set cold_low = "$&vx"
alterparam code=31
reset
option temp=-20
op
let vx = v(fb) - v(vref)
set cold_high = "$&vx"

* offset and step at 105 C
option temp=105
op
let vx = v(fb) - v(vref)
set hot_high = "$&vx"
alterparam code=0
reset
option temp=105
op
let vx = v(fb) - v(vref)
set hot_low = "$&vx"

* codes that the search leaves at each end
* The running DAC carries the half unit on the bits' side, so the input left over at code c is
* low - c*step, and the search ends on the code nearest its zero.
let cold_step = ($cold_low - $cold_high)/31
let hot_step = ($hot_low - $hot_high)/31
let code_cold = floor($cold_low/cold_step + 0.5)
let code_hot = floor($hot_low/hot_step + 0.5)
let code_cold = code_cold*(code_cold ge 0)*(code_cold le 31) + 31*(code_cold gt 31)
let code_hot = code_hot*(code_hot ge 0)*(code_hot le 31) + 31*(code_hot gt 31)
let cold_step_mv = 1000*cold_step
let hot_step_mv = 1000*hot_step
let cold_offset_mv = 1000*($cold_low - 15*cold_step)
let hot_offset_mv = 1000*($hot_low - 15*hot_step)
echo "cold_offset_mv = $&cold_offset_mv"
echo "hot_offset_mv = $&hot_offset_mv"
echo "cold_step_mv = $&cold_step_mv"
echo "hot_step_mv = $&hot_step_mv"
echo "code_cold = $&code_cold"
echo "code_hot = $&code_hot"
set code_cold = "$&code_cold"
set code_hot = "$&code_hot"

* cold code run hot, hot code run cold; VOUT is twice the input left over
alterparam code = $code_cold
reset
option temp=105
op
let cold_to_hot_mv = 2000*(v(fb) - v(vref))
echo "cold_to_hot_mv = $&cold_to_hot_mv"
alterparam code = $code_hot
reset
option temp=-20
op
let hot_to_cold_mv = 2000*(v(fb) - v(vref))
echo "hot_to_cold_mv = $&hot_to_cold_mv"
.endc
.end
