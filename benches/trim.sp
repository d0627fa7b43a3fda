* Trim transfer at the amplifier input, all 32 codes
.param code=0
.include $ROOT/benches/include/nulling.spice

.control
* Each op opens a new plot, so the balancing inputs are carried between them as a list variable.
* "$&vx" keeps six significant digits, 0.1 uV at 17 mV, which is 1e-4 of a step.

* input that balances V1 on VT, each code
set inputs = ( )
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $step
  reset
  op
  let vx = v(fb) - v(vref)
  set inputs = ( $inputs "$&vx" )
end

* transfer for the post script, code and input in mV
* Size the vectors by the list, so that a lost operating point shows as a short file and not as zeros.
setplot new
let code = vector($#inputs)
let input_mv = vector($#inputs)
let index = 0
foreach value $inputs
  let input_mv[index] = 1000*$value
  let index = index + 1
end
setscale code
wrdata trim.txt input_mv
.endc
.end
