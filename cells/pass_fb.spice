* Pass device and feedback divider
.subckt pass_fb vdd vss vg vout fb holdb

* pass, sized at ss -20 C: 200 uA at 0.25 V with VG at 0.1 V
XMP1 vout vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one of eight fingers, 40 um in all
XMP2 vout vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same
XMP3 vout vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same
XMP4 vout vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same
XMP5 vout vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same
XMP6 vout vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same
XMP7 vout vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same
XMP8 vout vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same

* hold: lifts VG to VDD in cal
* In cal the stage-2 pull-down is gated off and Mpf pulls VG up as XMH does. XMH's real work is when EN falls from
* regulation: it lifts VG with up to 204 uA, then carries Cdmp's discharge through Rdmp, about 17 uA for under 1 us.
XMH vg holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keeps VG within 85 mV of VDD under Rdmp's 17 uA

* divider, 2 x 2 matched units of 100 kOhm, each as eight series segments of 53.75 um
* The segments of the four units are interleaved about the array's centre, so each unit keeps its own chain.
XR1A1 vout r1a_1 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; 100 kOhm unit in eight segments, 430 um in all
XR1A2 r1a_1 r1a_2 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; an eighth of the unit, so the array folds to 58 um
XR1A3 r1a_2 r1a_3 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR1A4 r1a_3 r1a_4 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR1A5 r1a_4 r1a_5 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR1A6 r1a_5 r1a_6 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR1A7 r1a_6 r1a_7 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR1A8 r1a_7 n1 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR1B1 n1 r1b_1 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; 100 kOhm unit, drawn as R1A
XR1B2 r1b_1 r1b_2 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR1B3 r1b_2 r1b_3 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR1B4 r1b_3 r1b_4 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR1B5 r1b_4 r1b_5 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR1B6 r1b_5 r1b_6 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR1B7 r1b_6 r1b_7 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR1B8 r1b_7 fb vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR2A1 fb r2a_1 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; 100 kOhm unit, drawn as R1A
XR2A2 r2a_1 r2a_2 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR2A3 r2a_2 r2a_3 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR2A4 r2a_3 r2a_4 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR2A5 r2a_4 r2a_5 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR2A6 r2a_5 r2a_6 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR2A7 r2a_6 r2a_7 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR2A8 r2a_7 n2 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR2B1 n2 r2b_1 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; 100 kOhm unit, drawn as R1A
XR2B2 r2b_1 r2b_2 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR2B3 r2b_2 r2b_3 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR2B4 r2b_3 r2b_4 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR2B5 r2b_4 r2b_5 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR2B6 r2b_5 r2b_6 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR2B7 r2b_6 r2b_7 vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same
XR2B8 r2b_7 vss vss sky130_fd_pr__res_high_po w=1.41 l=53.75 ; same

* Cff equal to the FB capacitance, top plate on FB so that the bottom plate's substrate capacitance sits on VOUT
XCF fb vout sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; about 0.5 pF

.ends
