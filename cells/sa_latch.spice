* StrongARM latch with SR output
.subckt sa_latch vdd vss inp inn clk en q qb

* preamplifier, on while en is high
* V1 is a high-impedance node and VT a low-impedance one, so the latch's kickback alone moved V1 by over 100 mV
* at each strobe. Equal resistive loads on both latch inputs turn that kick into common mode.
XMAP ap inp as vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um2, about 4 mV offset sigma at V1
XMAN an inn as vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches XMAP
XRAP vdd ap vss sky130_fd_pr__res_high_po w=0.35 l=200 ; 200 kOhm, gain near 3 at 0.5 uA a side
XRAN vdd an vss sky130_fd_pr__res_high_po w=0.35 l=200 ; matches XRAP
XMAE as en at vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off after cal, so no standby current
XRAT1 at rat vss sky130_fd_pr__res_high_po w=0.35 l=300 ; tail of 0.6 MOhm, 0.8 to 1.4 uA over the inputs' level
XRAT2 rat vss vss sky130_fd_pr__res_high_po w=0.35 l=300 ; second half

* latch

* Tail and input pair
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide so the tail does not starve the pair at 1.0 V input and ss
XMIP dm an tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 um2, 9 mV offset sigma, a third of that at V1 behind the preamplifier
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
