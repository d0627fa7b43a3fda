* Load step of the regulator
.include $ROOT/cells/inulo_core.spice
.include $ROOT/benches/include/regulating.spice

xcore vdd 0 vout vref en cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b cmpa ok bias_ok inulo_core
xlogic vdd 0 en cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b regulating

* load, 50 to 100 uA with 1 us edges
iload vout 0 pwl(0 50u 30u 50u 31u 100u 60u 100u 61u 50u)
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=387 l=387

vdd vdd 0 {vdd}
vrefs vrefs 0 0.6
rref vrefs vref 10k
cref vref 0 1p

.control
save v(vout)
tran 10n 90u 0 10n
meas tran vbefore avg v(vout) from=25u to=30u
meas tran vlow min v(vout) from=30u to=60u
meas tran vafter avg v(vout) from=55u to=60u
meas tran vhigh max v(vout) from=60u to=90u
let undershoot = (vbefore - vlow)*1000
let overshoot = (vhigh - vafter)*1000
let load_reg = (vbefore - vafter)*1000
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
echo "load_step_mv = $&load_reg"
.endc
.end
