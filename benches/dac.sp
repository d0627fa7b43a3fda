* Trim step and span at the amplifier input
.param code=0
.include $ROOT/benches/include/nulling.spice

.control
* input that balances V1 on VT, at codes 0 and 31
op
let vx_low = v(fb) - v(vref)
alterparam code=31
reset
op
let vx_high = v(fb) - v(vref)
let dac_step_mv = (op1.vx_low - vx_high)*1000/31
let dac_span_mv = (op1.vx_low - vx_high)*1000/2
echo "dac_step_mv = $&dac_step_mv"
echo "dac_span_mv = $&dac_span_mv"
.endc
.end
