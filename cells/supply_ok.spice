* Supply level detector, with VREF present
.subckt supply_ok vdd vss vref bias_ok ok bias

* divider, twenty 500 kOhm units, tap at 8/20 of the supply, each unit as four series segments of 125 um
* The top unit is shorted once the supply is good, so the tap steps up and the falling level is 1/19 lower.
XRt1a vdd rt1_1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; unit in four 125 um segments, 10 MOhm in all keeps the divider near 0.2 uA
XRt1b rt1_1 rt1_2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; a quarter of the unit, so the array folds to 130 um
XRt1c rt1_2 rt1_3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt1d rt1_3 rt1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt2a rt1 rt2_1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; 500 kOhm unit, drawn as Rt1
XRt2b rt2_1 rt2_2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt2c rt2_2 rt2_3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt2d rt2_3 rt2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt3a rt2 rt3_1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; 500 kOhm unit, drawn as Rt1
XRt3b rt3_1 rt3_2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt3c rt3_2 rt3_3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt3d rt3_3 rt3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt4a rt3 rt4_1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; 500 kOhm unit, drawn as Rt1
XRt4b rt4_1 rt4_2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt4c rt4_2 rt4_3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt4d rt4_3 rt4 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt5a rt4 rt5_1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; 500 kOhm unit, drawn as Rt1
XRt5b rt5_1 rt5_2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt5c rt5_2 rt5_3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt5d rt5_3 rt5 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt6a rt5 rt6_1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; 500 kOhm unit, drawn as Rt1
XRt6b rt6_1 rt6_2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt6c rt6_2 rt6_3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt6d rt6_3 rt6 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt7a rt6 rt7_1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; 500 kOhm unit, drawn as Rt1
XRt7b rt7_1 rt7_2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt7c rt7_2 rt7_3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt7d rt7_3 rt7 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt8a rt7 rt8_1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; 500 kOhm unit, drawn as Rt1
XRt8b rt8_1 rt8_2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt8c rt8_2 rt8_3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt8d rt8_3 rt8 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt9a rt8 rt9_1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; 500 kOhm unit, drawn as Rt1
XRt9b rt9_1 rt9_2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt9c rt9_2 rt9_3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt9d rt9_3 rt9 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt10a rt9 rt10_1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; 500 kOhm unit, drawn as Rt1
XRt10b rt10_1 rt10_2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt10c rt10_2 rt10_3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt10d rt10_3 rt10 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt11a rt10 rt11_1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; 500 kOhm unit, drawn as Rt1
XRt11b rt11_1 rt11_2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt11c rt11_2 rt11_3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt11d rt11_3 rt11 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt12a rt11 rt12_1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; 500 kOhm unit, drawn as Rt1
XRt12b rt12_1 rt12_2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt12c rt12_2 rt12_3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRt12d rt12_3 tap vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb1a tap rb1_1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; unit, bottom 8 of 20 set the level at 2.5 x VREF
XRb1b rb1_1 rb1_2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb1c rb1_2 rb1_3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb1d rb1_3 rb1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb2a rb1 rb2_1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; 500 kOhm unit, drawn as Rt1
XRb2b rb2_1 rb2_2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb2c rb2_2 rb2_3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb2d rb2_3 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb3a rb2 rb3_1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; 500 kOhm unit, drawn as Rt1
XRb3b rb3_1 rb3_2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb3c rb3_2 rb3_3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb3d rb3_3 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same; rb3, 5/20 of the supply, is the VREF-present level
XRb4a rb3 rb4_1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; 500 kOhm unit, drawn as Rt1
XRb4b rb4_1 rb4_2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb4c rb4_2 rb4_3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb4d rb4_3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb5a rb4 rb5_1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; 500 kOhm unit, drawn as Rt1
XRb5b rb5_1 rb5_2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb5c rb5_2 rb5_3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb5d rb5_3 rb5 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb6a rb5 rb6_1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; 500 kOhm unit, drawn as Rt1
XRb6b rb6_1 rb6_2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb6c rb6_2 rb6_3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb6d rb6_3 rb6 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb7a rb6 rb7_1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; 500 kOhm unit, drawn as Rt1
XRb7b rb7_1 rb7_2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb7c rb7_2 rb7_3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb7d rb7_3 rb7 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb8a rb7 rb8_1 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; 500 kOhm unit, drawn as Rt1
XRb8b rb8_1 rb8_2 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb8c rb8_2 rb8_3 vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XRb8d rb8_3 vss vss sky130_fd_pr__res_high_po w=0.35 l=125 ; same
XMhys rt1 goodb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 10 kOhm on, 2% of the unit it shorts

* supply comparator, tap against VREF
XMt tail vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 10 to 100 nA from VREF over the corners
XMa1 diode tap tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; outer finger of A B B A, lvt keeps the tail in saturation at ss, -20 C; 8 um2 a side for a few mV of offset
XMa2 diode tap tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; other outer finger
XMb1 out vref tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; inner finger, matched to XMa
XMb2 out vref tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; other inner finger
XMla diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt for headroom near 1 V
XMlb out diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XMla

* level restore
XMi1p goodb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, out rises slowly at 10 nA
XMi1n goodb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; out sits near the tail when low
XMi2p good goodb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; logic
XMi2n good goodb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; logic

* VREF present, VREF against rb3 (5/20 of the supply, 5/19 with XMhys on), tail from ib1, not from VREF
* rb3 is the highest unit tap that leaves VREF = 0.6 V present with margin at 1.98 V: 0.52 V there, 0.375 V at 1.5 V.
XMtp tailp bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; W/L 1/10 of ib1's diode XMNB (w=1 l=4), 0.07 to 0.14 uA over the corners and temperatures; W=0.42 at L=20 has no valid ss model
XMpa1 diodep vref tailp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; outer finger of A B B A, lvt for the inputs at 0.4 to 0.5 V, where the tail still leaves saturation near the trip, which slows it but keeps the level; 2 um2 a side, a few mV of offset against about 80 mV of margin at 1.98 V
XMpa2 diodep vref tailp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; other outer finger
XMpb1 outp rb3 tailp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inner finger, matched to XMpa
XMpb2 outp rb3 tailp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; other inner finger
XMpla diodep diodep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMla, on the VREF side, so outp is high with VREF above rb3
XMplb outp diodep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XMpla

* level restore of VREF present
XMi3p presentb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XMi1p, outp moves at 0.1 uA
XMi3n presentb outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; outp sits near tailp when low
XMi4p present presentb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; logic
XMi4n present presentb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; logic

* AND of supply good, VREF present and the bias reference's ok
XMn1p okb good vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; NAND
XMn2p okb bias_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; NAND
XMn3p okb present vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; NAND
XMn1n okb good stack vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; NAND, 3x for the series three
XMn3n stack present stack2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; NAND, 3x for the series three
XMn2n stack2 bias_ok vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; NAND, 3x for the series three
XMo1p ok okb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; drives the controller's supply input, which holds the search
XMo1n ok okb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; 2x, holds ok low

.ends supply_ok
