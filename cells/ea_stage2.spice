* Second stage, class AB with feed-forward
.subckt ea_stage2 vdd vss v1 vpm vg hold

* gm2 path: Mp7 into a 1:4 NMOS mirror
XMP7a nd v1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the mirror unit in two of its w=1 fingers, V1 balances at VPM
XMP7b nd v1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMND nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror diode
XMN1 vg nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; K = 4, one of four
XMN2 vg nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMN3 vg nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMN4 vg nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same

* pull-down off in hold
XMNH nd hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; sinks Mp7's 1 uA in cal

* gmf path: Mpf from VPM, M = 2
XMF1a vg vpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the stage-1 mirror unit, four w=1 fingers
XMF1b vg vpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMF1c vg vpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMF1d vg vpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMF2a vg vpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; second copy, interdigitated with the first
XMF2b vg vpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMF2c vg vpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMF2d vg vpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same

* damping of the inner Miller loop
* Rdmp, eight segments in series, about 54 kOhm: 47 kOhm left the main loop at 60.5 deg at ff_hot, 50 uA, 105 C
XRD0 vg nr1 vss sky130_fd_pr__res_high_po_0p69 l=13 ; 0.69 um wide, 17.3 um tall with its heads, beside the device row
XRD1 nr1 nr2 vss sky130_fd_pr__res_high_po_0p69 l=13 ; same
XRD2 nr2 nr3 vss sky130_fd_pr__res_high_po_0p69 l=13 ; same
XRD3 nr3 nr4 vss sky130_fd_pr__res_high_po_0p69 l=13 ; same
XRD4 nr4 nr5 vss sky130_fd_pr__res_high_po_0p69 l=13 ; same
XRD5 nr5 nr6 vss sky130_fd_pr__res_high_po_0p69 l=13 ; same
XRD6 nr6 nr7 vss sky130_fd_pr__res_high_po_0p69 l=13 ; same
XRD7 nr7 nr vss sky130_fd_pr__res_high_po_0p69 l=13 ; same
XCD vdd nr sky130_fd_pr__cap_mim_m3_1 w=55 l=55 ; about 6 pF to VDD

.ends
