* Loop stability of the regulator composed from its leaves, for the model bench
* The model has no transistors to open at the input gates or at the switches, so both probes sit at the leaves' ports.
.param iload=100u
.param vinj=0 iinj=0 vinjc=0 iinjc=0

* core from its leaves, with probes at FB and in series with Cc
xbias vdd 0 en vref ib1 iu ok vix vix bias_ref
xdac vdd 0 d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b folda foldb iu cal calb trim_dac
xs1 vdd 0 fby vref cal calb clamp clampb v1 vpm folda foldb ib1 ea_stage1
xs2 vdd 0 v1 vpm vg cal ea_stage2
xcc vdd 0 v1c vout vpm cal calb miller_cap
xpf vdd 0 vg vout fbx calb pass_fb
xlat vdd 0 v1 vpm strobe cal cmpa cmpab sa_latch

* main loop probe, x on the divider side
vprobe fbx fby dc 0 ac {vinj}
iprobe 0 fby dc 0 ac {iinj}

* inner loop probe, x on the capacitor side
vprobec v1c v1 dc 0 ac {vinjc}
iprobec 0 v1 dc 0 ac {iinjc}

* load
iload vout 0 {iload}
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=387 l=387

* supply and reference
vdd vdd 0 {vdd}
vrefs vrefs 0 0.6
rref vrefs vref 10k
cref vref 0 1p

* regulating, code 15
.include $ROOT/benches/include/regulating.spice
xlogic vdd 0 en cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b regulating

.control
* Middlebrook's voltage and current injections, each loop
alterparam vinj=1
reset
ac dec 40 10 100meg
let tv = -v(fbx)/v(fby)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 10 100meg
let ti = -i(vprobe)/(1 + i(vprobe))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata main.txt t
alterparam iinj=0
alterparam vinjc=1
reset
ac dec 40 10 100meg
let tvc = -v(v1c)/v(v1)
* series resistance of Cc's branch, its switch in place, at 10 MHz
let zcc = (v(v1c) - v(vout))/(-i(vprobec))
let zr = real(zcc)
meas ac ccsw_r find zr at=10e6
let ccsw_kohm = ccsw_r/1000
echo "ccsw_kohm = $&ccsw_kohm"
alterparam vinjc=0
alterparam iinjc=1
reset
ac dec 40 10 100meg
let tic = -i(vprobec)/(1 + i(vprobec))
let tc = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
wrdata inner.txt tc
.endc
.end
