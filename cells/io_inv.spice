* Logic I/O inverter
.subckt io_inv vdd vss a y
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; W=4 rises into 50 fF in 0.4 ns at ss, -20 C; 0.25 um leaks 13 pA/um at ff, 105 C against 0.12 uA/um at 0.15 um
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; falls into 50 fF in 0.55 ns at ss, -20 C; narrow, so the threshold sits at 0.44 to 0.50 of the supply
.ends io_inv
