* Second stage, class AB with feed-forward
.subckt ea_stage2 vdd vss v1 vpm vg hold

* gm2 path: Mp7 into a 1:4 NMOS mirror
XMP7 nd v1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the mirror unit, V1 balances at VPM
XMND nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror diode
XMN1 vg nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; K = 4, one of four
XMN2 vg nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMN3 vg nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMN4 vg nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same

* pull-down off in hold
XMNH nd hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; sinks Mp7's 1 uA in cal

* gmf path: Mpf from VPM, M = 2
XMF1 vg vpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of the stage-1 mirror unit
XMF2 vg vpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; second copy

* damping of the inner Miller loop
* Rdmp, eight segments in series, about 47 kOhm
XRD0 vg nr1 vss sky130_fd_pr__res_high_po_0p69 l=11 ; 0.69 um wide, 15.3 um tall with its heads, fits beside the device row
XRD1 nr1 nr2 vss sky130_fd_pr__res_high_po_0p69 l=11 ; same
XRD2 nr2 nr3 vss sky130_fd_pr__res_high_po_0p69 l=11 ; same
XRD3 nr3 nr4 vss sky130_fd_pr__res_high_po_0p69 l=11 ; same
XRD4 nr4 nr5 vss sky130_fd_pr__res_high_po_0p69 l=11 ; same
XRD5 nr5 nr6 vss sky130_fd_pr__res_high_po_0p69 l=11 ; same
XRD6 nr6 nr7 vss sky130_fd_pr__res_high_po_0p69 l=11 ; same
XRD7 nr7 nr vss sky130_fd_pr__res_high_po_0p69 l=11 ; same
XCD vdd nr sky130_fd_pr__cap_mim_m3_1 w=55 l=55 ; about 6 pF to VDD

.ends
