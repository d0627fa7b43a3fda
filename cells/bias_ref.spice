* Bias reference
.subckt bias_ref vdd vss en vref ib1 iu ok vix vifb

* enable inverter
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; logic, long L against leakage
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; logic, long L against leakage

* beta multiplier, PMOS-lvt pair as in the first stage
XM1a drain1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 6 nA/sq, near weak inversion, drawn as two w=20 fingers
XM1b drain1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; second finger of XM1
XMc1 gate cascode drain1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; low-voltage cascode, XM1 at the same Vsd as XMb1
XM2a1 drain2 gate degenerated degenerated sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; K=8 unit, well tied to its source so gm x Rb = ln K, two w=20 fingers as XM1
XM2a2 drain2 gate degenerated degenerated sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; second finger of XM2a
XM2b1 drain2 gate degenerated degenerated sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; K=8 unit
XM2b2 drain2 gate degenerated degenerated sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; second finger of XM2b
XM2c1 drain2 gate degenerated degenerated sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; K=8 unit
XM2c2 drain2 gate degenerated degenerated sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; second finger of XM2c
XM2d1 drain2 gate degenerated degenerated sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; K=8 unit
XM2d2 drain2 gate degenerated degenerated sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; second finger of XM2d
XM2e1 drain2 gate degenerated degenerated sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; K=8 unit
XM2e2 drain2 gate degenerated degenerated sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; second finger of XM2e
XM2f1 drain2 gate degenerated degenerated sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; K=8 unit
XM2f2 drain2 gate degenerated degenerated sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; second finger of XM2f
XM2g1 drain2 gate degenerated degenerated sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; K=8 unit
XM2g2 drain2 gate degenerated degenerated sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; second finger of XM2g
XM2h1 drain2 gate degenerated degenerated sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; K=8 unit
XM2h2 drain2 gate degenerated degenerated sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; second finger of XM2h
XMc2 core cascode drain2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; holds the Vsd of XM2 against the supply
XM3 core core vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong inversion, L=8 for matching
XM4 gate core vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 with XM3

* Rb, eight unit segments
XRb1 vdd rb1 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment shared with Rdac
XRb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRb5 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRb6 rb5 rb6 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRb7 rb6 rb7 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRb8 rb7 degenerated vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment

* cascode bias
XMcd cascode cascode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; narrow, Vsg 0.3 V above the cascodes
XMcs cascode core vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; XM3/5, 50 nA

* first-stage bias, four copies of XM1
XMb1a drainb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; copy of XM1
XMb1b drainb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; second finger of XMb1
XMb2a drainb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; copy of XM1
XMb2b drainb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; second finger of XMb2
XMb3a drainb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; copy of XM1
XMb3b drainb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; second finger of XMb3
XMb4a drainb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; copy of XM1
XMb4b drainb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; second finger of XMb4
XMcba ib1 cascode drainb vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode for supply rejection, drawn as two w=10 fingers
XMcbb ib1 cascode drainb vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; second finger of XMcb

* enable gating
XMoffp gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; lifts the PMOS gates while disabled
XMoffn core enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; grounds the NMOS gates while disabled

* current sense, half of XM3 against a twentieth of XM1
* Sense floats while the core is off, so XMsr presets it high while disabled and XCs carries it up with a
* slow supply ramp. XMsk opens the pull-up during the kick, whose current flows in XM1 and would hold sense high.
XMsp pullup gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; XM1/20, the only current once ready
XMsk sense kick pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off during the kick
XMsn sense core vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; XM3/2, wins by about 5x once running
XMsr sense en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; presets sense while disabled
XCs sense vdd sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; about 70 fF

* ready output
* Skew each inverter toward not ready, so ok stays low while a slow supply ramp is still below the thresholds.
XMi1p started sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak side
XMi1n started sense vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; 4x, holds started low
XMi2p okb started vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; 4x, holds okb high
XMi2n okb started vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak side
XMi3p ok okb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; drives the controller's reset
XMi3n ok okb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; 2x, holds ok low

* start-up kick, enabled and not ready
XMk1 kickp enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; NOR
XMk2 kick ok kickp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; NOR
XMk3 kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; NOR
XMk4 kick ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; NOR
XMst1 gate kick kickn vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 ; two in series keep the kick near 2 uA, W=0.42 at L=20 has no valid ss model
XMst2 kickn kick vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 ; second half of the kick
XMstc cascode kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; opens the cascodes, whose bias is off until the core runs

* V-to-I amplifier
XMt tail core vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of XM3, 0.25 uA tail
XMpa mirror vref tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for headroom at 0.6 V
XMpb drive vifb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XMpa
XMla mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; load
XMlb drive mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; load
XMoffd drive enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; turns XMvi off while disabled
XCc drive vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; dominant pole of the V-to-I loop

* loop break
* The follower's source (vix) and the amplifier's input (vifb) are separate ports, joined by the parent, so
* the stability bench can open the V-to-I loop between them.

* V-to-I output device
XMvi iu drive vix vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; degenerated follower onto Rdac

* Rdac, 30 unit segments of Rb
XRd1 vix rd1 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd2 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd3 rd2 rd3 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd4 rd3 rd4 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd5 rd4 rd5 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd6 rd5 rd6 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd7 rd6 rd7 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd8 rd7 rd8 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd9 rd8 rd9 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd10 rd9 rd10 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd11 rd10 rd11 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd12 rd11 rd12 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd13 rd12 rd13 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd14 rd13 rd14 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd15 rd14 rd15 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd16 rd15 rd16 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd17 rd16 rd17 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd18 rd17 rd18 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd19 rd18 rd19 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd20 rd19 rd20 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd21 rd20 rd21 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd22 rd21 rd22 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd23 rd22 rd23 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd24 rd23 rd24 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd25 rd24 rd25 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd26 rd25 rd26 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd27 rd26 rd27 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd28 rd27 rd28 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd29 rd28 rd29 vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment
XRd30 rd29 vss vss sky130_fd_pr__res_high_po w=0.69 l=105 ; unit segment

.ends bias_ref
