* Clock held low while rdy is high
* The switch conducts only with its control above half the corner's supply, so on a rising supply the clock
* also waits for about 1 V.
.subckt clock_gate vdd vss clkin rdy clkout
xinv vdd vss rdy rdyb io_inv
sgate clkin clkout rdyb vss gate
rhold clkout vss 100k
.model gate sw vt={0.5*vdd} vh=0.1 ron=100 roff=1e12
.ends
