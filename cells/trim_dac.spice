* Trim current DAC
* Written by tools/gen_trim_dac.py; edit the script, not this file.
.subckt trim_dac vdd vss d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b folda foldb ibias cal calb

* reference diode, 15 units
XMr0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit, lvt keeps Vsg under 0.75 V, 18 um2 for matching; 15 units set the step near 1.1 mV
XMr1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMr2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMr3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMr4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMr5 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMr6 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMr7 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMr8 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMr9 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMr10 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMr11 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMr12 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMr13 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMr14 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit

* bit 0, 1 unit
XMu0_0 unit0 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMsa0 folda d0 unit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; NMOS, the folding nodes sit near 0.3 V
XMsb0 foldb d0b unit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum area, little charge at a code change

* bit 1, 2 units
XMu1_0 unit1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu1_1 unit1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMsa1 folda d1 unit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; NMOS, the folding nodes sit near 0.3 V
XMsb1 foldb d1b unit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum area, little charge at a code change

* bit 2, 4 units
XMu2_0 unit2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu2_1 unit2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu2_2 unit2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu2_3 unit2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMsa2 folda d2 unit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; NMOS, the folding nodes sit near 0.3 V
XMsb2 foldb d2b unit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum area, little charge at a code change

* bit 3, 8 units
XMu3_0 unit3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu3_1 unit3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu3_2 unit3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu3_3 unit3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu3_4 unit3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu3_5 unit3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu3_6 unit3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu3_7 unit3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMsa3 folda d3 unit3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; NMOS, the folding nodes sit near 0.3 V
XMsb3 foldb d3b unit3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum area, little charge at a code change

* bit 4, 16 units
XMu4_0 unit4 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu4_1 unit4 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu4_2 unit4 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu4_3 unit4 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu4_4 unit4 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu4_5 unit4 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu4_6 unit4 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu4_7 unit4 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu4_8 unit4 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu4_9 unit4 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu4_10 unit4 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu4_11 unit4 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu4_12 unit4 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu4_13 unit4 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu4_14 unit4 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMu4_15 unit4 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMsa4 folda d4 unit4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; NMOS, the folding nodes sit near 0.3 V
XMsb4 foldb d4b unit4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum area, little charge at a code change

* half LSB with the bits, after cal only
* The 31 units balance between codes 15 and 16, so a part with no offset would sit on a tie, half an LSB
* out. One unit on folda after cal, dumped during the comparisons, balances the running DAC on code 15,
* and the search, which ends one LSB wide on one side of zero, leaves a residual of +-1/2 LSB.
XMhalf half ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; unit
XMhc folda calb half vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; after cal, to the bits' side
XMhd vss cal half vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; in cal, dumped

.ends trim_dac
