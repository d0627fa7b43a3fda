* Output noise of the regulator
.param iload=200u
.include $ROOT/cells/inulo_core.spice
.include $ROOT/benches/include/regulating.spice

xcore vdd 0 vout vref en cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b cmpa ok bias_ok inulo_core
xlogic vdd 0 en cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b regulating

* load
iload vout 0 {iload}
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=387 l=387

* supply and a quiet reference
vdd vdd 0 {vdd}
vrefs vrefs 0 0.6 ac 1
rref vrefs vref 10k
cref vref 0 1p

.control
* The loop is linearised at its regulating point with the calibration clock stopped, so this is the
* noise of the running regulator. The 0.6 V source is ideal, so the reference's own noise is left out,
* and its 10 kOhm source resistance is in.
noise v(vout) vrefs dec 20 10 1meg

* spot densities at 1 and 10 kHz, points 40 and 60 of the sweep
let f1k = noise1.frequency[40]
let f10k = noise1.frequency[60]
let density_1k_nv = noise1.onoise_spectrum[40]*1e9
let density_10k_nv = noise1.onoise_spectrum[60]*1e9
let noise_uvrms = noise2.onoise_total*1e6
echo "spot_1k_hz = $&f1k"
echo "spot_10k_hz = $&f10k"
echo "density_1k_nv = $&density_1k_nv"
echo "density_10k_nv = $&density_10k_nv"
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
