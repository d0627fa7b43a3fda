* StrongARM latch with SR output
.subckt sa_latch vdd vss inp inn clk en q qb

* preamplifier, on while en is high
* V1 is a high-impedance node and VT a low-impedance one, so the latch's kickback alone moved V1 by over 100 mV
* at each strobe. Equal resistive loads on both latch inputs turn that kick into common mode.
* The inputs sit at VPM, 0.80 V at ss_cold and -20 C up to 1.46 V at ff_hot and 105 C, which starved a resistor
* tail at the low end. The tail mirrors XMAB, a stage-1 mirror finger's size with its gate at VT, so it carries the
* first stage's PTAT current over res_high_po. The gain, I*RL/(2 n UT), is 4.5 to 5.3 over the corners, both
* temperature ends and 1.62 to 1.98 V.
* A gain of 3 is enough to hold the latch pair's offset under the preamplifier's own, which takes a tail of 1.1 uA
* at ss_cold and 1.7 uA at ff_hot. XMAB keeps a finger's size to track the first stage. Its Vsd of 0.79 to 1.43 V
* against a finger's 0.41 to 0.52 V adds 3 to 7%.
XMAB nb inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a finger's size on VT, the low-impedance input, 0.68 to 0.95 uA
XMABE nb en nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off after cal, so no standby current
XMADa nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail diode, two fingers
XMADb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMATa at nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 3x the diode in six fingers, 1.77 to 2.94 uA, still 0.13 V across it at ss_cold and -20 C
XMATb at nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMATc at nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMATd at nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMATe at nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMATf at nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XMAE as en at vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off after cal, so no standby current
XMAPa ap inp as vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um2 a side as before, about 4 mV offset sigma at V1; W/L 8 for weak inversion
XMAPb ap inp as vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second finger, drain shared
XMANa an inn as vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches XMAP
XMANb an inn as vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same
XRAP0 vdd rap1 vss sky130_fd_pr__res_high_po_0p35 l=16 ; about 200 kOhm in twelve 16 um segments, 0.2 to 0.27 V drop, latch pair gates near VDD
XRAP1 rap1 rap2 vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAP2 rap2 rap3 vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAP3 rap3 rap4 vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAP4 rap4 rap5 vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAP5 rap5 rap6 vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAP6 rap6 rap7 vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAP7 rap7 rap8 vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAP8 rap8 rap9 vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAP9 rap9 rap10 vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAP10 rap10 rap11 vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAP11 rap11 ap vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAN0 vdd ran1 vss sky130_fd_pr__res_high_po_0p35 l=16 ; matches XRAP, mirrored about the pair's axis
XRAN1 ran1 ran2 vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAN2 ran2 ran3 vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAN3 ran3 ran4 vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAN4 ran4 ran5 vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAN5 ran5 ran6 vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAN6 ran6 ran7 vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAN7 ran7 ran8 vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAN8 ran8 ran9 vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAN9 ran9 ran10 vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAN10 ran10 ran11 vss sky130_fd_pr__res_high_po_0p35 l=16 ; same
XRAN11 ran11 an vss sky130_fd_pr__res_high_po_0p35 l=16 ; same

* latch

* Tail and input pair
XMTa tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2 um in two fingers, wide so the tail does not starve the pair
XMTb tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; second finger, drain shared
XMIP dm an tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 um2, 9 mV offset sigma, about 2 mV at V1 behind the preamplifier's gain of 4.5
XMIN dp ap tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches XMIP

* Regeneration
XMNM outm outp dm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short for fast regeneration
XMNP outp outm dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XMNM
XMPM outm outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short for fast regeneration
XMPP outp outm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XMPM

* Precharge
XMRM outm clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, a whole clock phase to reset
XMRP outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMRDM dm clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clears the decision left on the pair's drains
XMRDP dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* Output inverters
* The SR latch loads each side by an amount that depends on its state, which gives the latch a
* memory of its last decision, so inverters that are in the same state at every strobe isolate it.
XMSP set outm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for equal edges
XMSN set outm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, light load on the regeneration
XMRSP reset outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches XMSP
XMRSN reset outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches XMSN

* SR latch
XMQP1 qp qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; stacked pair, four times the nfet for equal edges
XMQP2 q reset qp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; stacked pair
XMQN1 q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMQN2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMBP1 bp q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; mirrors the q side
XMBP2 qb set bp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; mirrors the q side
XMBN1 qb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; mirrors the q side
XMBN2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; mirrors the q side
.ends sa_latch
