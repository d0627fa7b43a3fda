* Supply level detector
.subckt supply_ok vdd vss vref bias_ok ok

* divider, twenty 500 kOhm units, tap at 8/20 of the supply
* The top unit is shorted once the supply is good, so the tap steps up and the falling level is 1/19 lower.
XRt1 vdd rt1 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; unit, 10 MOhm in all keeps the divider near 0.2 uA
XRt2 rt1 rt2 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; unit
XRt3 rt2 rt3 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; unit
XRt4 rt3 rt4 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; unit
XRt5 rt4 rt5 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; unit
XRt6 rt5 rt6 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; unit
XRt7 rt6 rt7 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; unit
XRt8 rt7 rt8 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; unit
XRt9 rt8 rt9 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; unit
XRt10 rt9 rt10 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; unit
XRt11 rt10 rt11 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; unit
XRt12 rt11 tap vss sky130_fd_pr__res_high_po w=0.35 l=500 ; unit
XRb1 tap rb1 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; unit, bottom 8 of 20 set the level at 2.5 x VREF
XRb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; unit
XRb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; unit
XRb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; unit
XRb5 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; unit
XRb6 rb5 rb6 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; unit
XRb7 rb6 rb7 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; unit
XRb8 rb7 vss vss sky130_fd_pr__res_high_po w=0.35 l=500 ; unit
XMhys rt1 goodb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 10 kOhm on, 2% of the unit it shorts

* comparator, tap against VREF
XMt tail vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 10 to 100 nA from VREF over the corners
XMa diode tap tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt keeps the tail in saturation at ss, -20 C; 8 um2 for a few mV of offset
XMb out vref tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XMa
XMla diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt for headroom near 1 V
XMlb out diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XMla

* level restore
XMi1p goodb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, out rises slowly at 10 nA
XMi1n goodb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; out sits near the tail when low
XMi2p good goodb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; logic
XMi2n good goodb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; logic

* AND with the bias reference's ok
XMn1p okb good vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; NAND
XMn2p okb bias_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; NAND
XMn1n okb good stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; NAND, 2x for the series pair
XMn2n stack bias_ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; NAND, 2x for the series pair
XMo1p ok okb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; drives the controller's reset as before
XMo1n ok okb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; 2x, holds ok low

* wire estimates
Cw_tap tap vss 2f
Cw_out out vss 1f
Cw_ok ok vss 2f

.ends supply_ok
