* First stage, folded cascode
* folda is the V1-side folding node, foldb the mirror-diode side. VT is the mirror line VPM itself: stage 2 copies
* the diode side, so V1 balances at VPM and the clamp and the latch can use it without a replica branch.
.subckt ea_stage1 vdd vss fb ref cal calb clamp clampb v1 vpm folda foldb bias

* bias branches from ib1
XMNB bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 uA diode, long for mirror accuracy
XMNP vbp bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; 0.5 uA into the tail diode, half the diode's width
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.51 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; tail reference, 1/12 of the tail; 0.51 um because the narrow leg carries more current per width, which centres the tail on 6 uA over the corners
XMNQ vcp bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; 0.25 uA for the PMOS cascode bias, long at minimum width
XMPC vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=14 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak diode, vcp one Vdsat below the mirror; strong inversion, so its length follows the current
XMPQ vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; 0.25 uA for the NMOS cascode bias
XMNC1 vcn vcn vcns vss sky130_fd_pr__nfet_01v8 w=0.42 l=13 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak diode in two halves, folding nodes near 0.25 V at 0.25 uA; past the longest bin as one device
XMNC2 vcns vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=13 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; lower half

* tail, 6 uA
XMT1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 6x the reference per half
XMT2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; second half of the tail

* input pair, ABBA with dummies, each half in four 5 um fingers
XMIA1a foldb fbg tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; weak inversion, gm1 about 70 uS at 3 uA; 4 x 5 um fingers, ABBA with the other side
XMIA1b foldb fbg tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same
XMIA1c foldb fbg tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same
XMIA1d foldb fbg tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same
XMIA2a foldb fbg tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same
XMIA2b foldb fbg tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same
XMIA2c foldb fbg tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same
XMIA2d foldb fbg tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same
XMIB1a folda ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same
XMIB1b folda ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same
XMIB1c folda ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same
XMIB1d folda ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same
XMIB2a folda ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same
XMIB2b folda ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same
XMIB2c folda ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same
XMIB2d folda ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same

* folding sinks, 5.5 uA each
XMSAa folda bias vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=4 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 ; 5.5x ib1 in two fingers, interdigitated with Msb, long for matching
XMSAb folda bias vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=4 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 ; same
XMSBa foldb bias vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=4 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 ; same
XMSBb foldb bias vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=4 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 ; same

* NMOS cascodes
XMCAa v1 vcn folda vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 2 uA, gain; four 1 um fingers under the PMOS cascodes
XMCAb v1 vcn folda vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMCAc v1 vcn folda vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMCAd v1 vcn folda vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMCBa vpm vcn foldb vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMCBb vpm vcn foldb vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMCBc vpm vcn foldb vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMCBd vpm vcn foldb vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same

* PMOS cascode mirror, low-voltage type
XMLBa ntb vpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode side; finger as drawn; the mirror family (Mlb, Mla, Mpf, Mp7) shares w=1 fingers, so its ratios hold by count
XMLBb ntb vpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMLBc ntb vpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMLBd ntb vpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMLAa nta vpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; output side, interdigitated with Mlb
XMLAb nta vpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMLAc nta vpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMLAd nta vpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMKBa vpm vcp ntb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode, w=1 fingers interdigitated with Mka
XMKBb vpm vcp ntb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMKBc vpm vcp ntb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMKBd vpm vcp ntb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMKAa v1 vcp nta vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode
XMKAb v1 vcp nta vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMKAc v1 vcp nta vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMKAd v1 vcp nta vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same

* FB gate to divider, or to VREF in cal
XMFN fb calb fbg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.6 V node, NMOS alone conducts
XMFP fb cal fbg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; completes the gate
XMRN ref cal fbg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; shorts the inputs in cal

* clamp V1 to VT
XMQN v1 clamp vpm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, V1 is small
XMQP v1 clampb vpm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; PMOS conducts near 1.2 V

.ends
