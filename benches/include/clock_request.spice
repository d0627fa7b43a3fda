* Clock requested by rdy low
* A digital oscillator gated by rdy, so that a stopped clock leaves no edges for the solver to follow; a gated
* analog source would still set a breakpoint at each of its edges. rdy is read against the actual supply, as the
* logic that requests the clock sits on the same supply. The clock starts at t_start.
.subckt clock_request vdd vss rdy clk params: t_start=0
brdy rdy_rel vss v = v(rdy, vss)/max(v(vdd, vss), 0.05)
vstart start vss pwl(0 0 {t_start} 0 {t_start + 1n} 1)
vcontrol control vss 0
ardy [rdy_rel start] [rdy_digital start_digital] request_level
aoscillator control running oscillator
ainverter rdy_digital rdyb_digital request_inverter
agate [running rdyb_digital start_digital] gated request_and
aout [gated] [clk] request_out
.model request_level adc_bridge in_low=0.5 in_high=0.5 rise_delay=100p fall_delay=100p
.model oscillator d_osc cntl_array=[-1 1] freq_array=[1meg 1meg] duty_cycle=0.5 init_phase=0
+ rise_delay=100p fall_delay=100p
.model request_inverter d_inverter rise_delay=100p fall_delay=100p
.model request_and d_and rise_delay=100p fall_delay=100p
.model request_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-12 t_rise=2n t_fall=2n
.ends
