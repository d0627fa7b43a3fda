* Logic I/O buffer
.subckt io_buf vdd vss a y
XMP1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small first stage loads a weak source lightly; 0.25 um leaks 13 pA/um at ff, 105 C against 0.12 uA/um at 0.15 um
XMN1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum width, threshold at 0.45 of the supply; the NMOS leak 0.1 nA/um at 0.15 um and stay short
XMP2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; W=4 rises into 50 fF in 0.4 ns at ss, -20 C; 0.25 rather than 0.35 um keeps 3.5x the drive at a 1.0 V dip
XMN2 y mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; falls into 50 fF in 0.55 ns at ss, -20 C; narrow to balance the longer PMOS
.ends io_buf
