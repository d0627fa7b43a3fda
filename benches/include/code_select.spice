* Trim code from the controller, then held at 15
.subckt code_select vdd vss sel d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b

* the controller's code while sel is low
xinv vdd vss sel selb io_inv
s0 d0 c0 selb vss pick
s1 d1 c1 selb vss pick
s2 d2 c2 selb vss pick
s3 d3 c3 selb vss pick
s4 d4 c4 selb vss pick
s0b d0b c0b selb vss pick
s1b d1b c1b selb vss pick
s2b d2b c2b selb vss pick
s3b d3b c3b selb vss pick
s4b d4b c4b selb vss pick

* code 15, where the running DAC is balanced, once sel is high
s0h c0 vdd sel vss pick
s1h c1 vdd sel vss pick
s2h c2 vdd sel vss pick
s3h c3 vdd sel vss pick
s4h c4 vss sel vss pick
s0hb c0b vss sel vss pick
s1hb c1b vss sel vss pick
s2hb c2b vss sel vss pick
s3hb c3b vss sel vss pick
s4hb c4b vdd sel vss pick
.model pick sw vt={0.5*vdd} vh=0.1 ron=100 roff=1e12
.ends
