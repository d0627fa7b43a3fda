* Inulo regulator macro
.subckt inulo vdd vss vout vref en clk rdy sat code0 code1 code2 code3 code4 load code_in0 code_in1 code_in2
+ code_in3 code_in4
xcore vdd vss vout vref en cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b cmpa ok bias_ok inulo_core
xlogic vdd vss en clk bias_ok ok cmpa cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b rdy
+ sat code0 code1 code2 code3 code4 load code_in0 code_in1 code_in2 code_in3 code_in4 inulo_logic
.ends
