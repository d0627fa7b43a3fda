* Inulo regulator macro
.subckt inulo vdd vss vout vref en clk rdy
xcore vdd vss vout vref en cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b cmpa ok bias_ok inulo_core
xlogic vdd vss en clk bias_ok ok cmpa cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b rdy inulo_logic
.ends
