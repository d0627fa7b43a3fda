* Miller capacitor with cal switches
.subckt miller_cap vdd vss v1 vout vt cal calb

* Cc, four units for a common layout
XC1 vout ni sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF
XC2 vout ni sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF
XC3 vout ni sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF
XC4 vout ni sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF

* series gate, open in cal
XMSNa ni calb v1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt, four 1 um fingers: 5.9 kOhm with two at ss, -20 C in the loop, under 5 with four
XMSNb ni calb v1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMSNc ni calb v1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMSNd ni calb v1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMSPa ni cal v1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, shortest lvt length; two 2 um fingers
XMSPb ni cal v1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same

* inner plate held at VT in cal
* With a stored code cal ends 4.5 to 5.5 us after EN, when the plate can still be 53 mV below VT at ss_cold. VOUT
* starts from ground at that hand-over, so the difference is lost in the soft start.
XMHN ni cal vt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, a plate error at hand-over costs nothing
XMHP ni calb vt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same

* V1 held within a threshold of VT
XMWa vdd vt v1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, two 2 um fingers about one V1 column: off at V1 = VT, and 4 um cuts the overshoot after a 1.0 V dip from 1.55 to 1.37 V at tt
XMWb vdd vt v1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same
.ends
