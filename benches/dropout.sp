* Dropout of the regulator
.param iload=200u
.include $ROOT/cells/inulo_core.spice
.include $ROOT/benches/include/regulating.spice

xcore vdd 0 vout vref en cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b cmpa ok bias_ok inulo_core
xlogic vdd 0 en cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b regulating

iload vout 0 {iload}
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=387 l=387

* supply falling from the corner's level to 1.1 V in 3.5 ms, slow against the loop
vdd vdd 0 pwl(0 {vdd} 20u {vdd} 3540u 1.1)
vrefs vrefs 0 0.6
rref vrefs vref 10k
cref vref 0 1p

.control
* lower the supply until VOUT is 1% low
tran 1u 3540u 0 4u
meas tran vnominal find v(vout) at=20u
let vlimit = 0.99*vnominal
meas tran t_drop when v(vout)=vlimit fall=1
meas tran vin_drop find v(vdd) at=t_drop
let dropout = (vin_drop - vlimit)*1000
echo "dropout_mv = $&dropout"
.endc
.end
