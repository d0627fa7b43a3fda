* Loop stability of the regulator
.param iload=100u
.param vinj=0 iinj=0 vinjc=0 iinjc=0

* whole core, opened at FB's input gates and at Cc's series switches
* The bench's script writes inulo_core_split, a flat copy of the core whose last four ports are both sides of
* each opening. FB's divider side is the first stage's fbg, so the cal switches stay in the loop.
.include $ROOT/cells/inulo_core.spice
xcore vdd 0 vout vref en cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b cmpa ok bias_ok
+ fbx fby v1 v1c inulo_core_split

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
