* Supply rejection of the regulator
.param iload=200u
.include $ROOT/cells/inulo_core.spice
.include $ROOT/benches/include/regulating.spice

xcore vdd 0 vout vref en cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b cmpa ok bias_ok inulo_core
xlogic vdd 0 en cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b regulating

* load
iload vout 0 {iload}
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=387 l=387

* supply with the ripple, quiet reference
vdd vdd 0 dc {vdd} ac 1
vrefs vrefs 0 0.6
rref vrefs vref 10k
cref vref 0 1p

.control
ac dec 20 10 10meg
wrdata psrr.txt v(vout)
let rejection = -db(v(vout))
meas ac psrr_dc_db find rejection at=10
meas ac psrr_100k_db find rejection at=100k
.endc
.end
