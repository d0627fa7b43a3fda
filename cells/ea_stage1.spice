* First stage, folded cascode
* folda is the V1-side folding node, foldb the mirror-diode side. VT is the mirror line VPM itself: stage 2 copies
* the diode side, so V1 balances at VPM and the clamp and the latch can use it without a replica branch.
.subckt ea_stage1 vdd vss fb ref cal calb clamp clampb v1 vpm folda foldb bias

* bias branches from ib1
XMNB bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 uA diode, long for mirror accuracy
XMNP vbp bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 uA into the tail diode
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail reference, 1/6 of the tail
XMNQ vcp bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; 0.5 uA for the PMOS cascode bias
XMPC vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak diode, vcp one Vdsat below the mirror
XMPQ vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; 0.5 uA for the NMOS cascode bias
XMNC vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak diode, folding nodes near 0.25 V

* tail, 6 uA
XMT1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3x the reference per half
XMT2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; second half of the tail

* input pair, two fingers a side for a common-centroid layout
XMIA1 foldb fbg tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; weak inversion, gm1 about 70 uS at 3 uA
XMIA2 foldb fbg tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same
XMIB1 folda ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same
XMIB2 folda ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same

* folding sinks, 5.5 uA each
XMSA folda bias vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=4 ad=1.6 as=1.6 pd=11.58 ps=11.58 ; 5.5x ib1, long for matching
XMSB foldb bias vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=4 ad=1.6 as=1.6 pd=11.58 ps=11.58 ; same

* NMOS cascodes
XMCA v1 vcn folda vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 2 uA, gain
XMCB vpm vcn foldb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same

* PMOS cascode mirror, low-voltage type
XMLB ntb vpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode side, matched to Mpf and Mp7
XMLA nta vpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; output side
XMKB vpm vcp ntb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode
XMKA v1 vcp nta vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode

* FB gate to divider, or to VREF in cal
XMFN fb calb fbg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.6 V node, NMOS alone conducts
XMFP fb cal fbg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; completes the gate
XMRN ref cal fbg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; shorts the inputs in cal

* clamp V1 to VT
XMQN v1 clamp vpm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, V1 is small
XMQP v1 clampb vpm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; PMOS conducts near 1.2 V

.ends
