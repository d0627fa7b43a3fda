* Inulo logic with I/O cells
.subckt inulo_logic vdd vss en clk bias_ok ok cmpa cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b rdy
+ sat code0 code1 code2 code3 code4 load code_in0 code_in1 code_in2 code_in3 code_in4

* Input buffers
Xen_in vdd vss en en_buf io_buf
Xclk_in vdd vss clk clk_buf io_buf
Xbias_in vdd vss bias_ok bias_buf io_buf
Xok_in vdd vss ok ok_buf io_buf
Xcmp_in vdd vss cmpa cmp_buf io_buf
Xload_in vdd vss load load_buf io_buf
Xcin0_in vdd vss code_in0 cin0_buf io_buf
Xcin1_in vdd vss code_in1 cin1_buf io_buf
Xcin2_in vdd vss code_in2 cin2_buf io_buf
Xcin3_in vdd vss code_in3 cin3_buf io_buf
Xcin4_in vdd vss code_in4 cin4_buf io_buf

* Into the controller
* The controller's supply is the macro's, so each input is judged as a fraction of the actual supply, which
* keeps a logic high a logic high through a supply dip. One threshold with no undefined band, because an unknown
* step on clk would count as a second rising edge in the controller.
Bclk_rel clk_rel vss v = v(clk_buf, vss)/max(v(vdd, vss), 0.05)
Ben_rel en_rel vss v = v(en_buf, vss)/max(v(vdd, vss), 0.05)
Bbias_rel bias_rel vss v = v(bias_buf, vss)/max(v(vdd, vss), 0.05)
Bok_rel ok_rel vss v = v(ok_buf, vss)/max(v(vdd, vss), 0.05)
Bcmp_rel cmp_rel vss v = v(cmp_buf, vss)/max(v(vdd, vss), 0.05)
Bload_rel load_rel vss v = v(load_buf, vss)/max(v(vdd, vss), 0.05)
Bcin0_rel cin0_rel vss v = v(cin0_buf, vss)/max(v(vdd, vss), 0.05)
Bcin1_rel cin1_rel vss v = v(cin1_buf, vss)/max(v(vdd, vss), 0.05)
Bcin2_rel cin2_rel vss v = v(cin2_buf, vss)/max(v(vdd, vss), 0.05)
Bcin3_rel cin3_rel vss v = v(cin3_buf, vss)/max(v(vdd, vss), 0.05)
Bcin4_rel cin4_rel vss v = v(cin4_buf, vss)/max(v(vdd, vss), 0.05)
Aclk_to [clk_rel] [clk_digital] to_logic
Aen_to [en_rel] [en_digital] to_logic
Abias_to [bias_rel] [bias_digital] to_logic
Aok_to [ok_rel] [ok_digital] to_logic
Acmp_to [cmp_rel] [cmp_digital] to_logic
Aload_to [load_rel] [load_digital] to_logic
Acin0_to [cin0_rel] [cin0_digital] to_logic
Acin1_to [cin1_rel] [cin1_digital] to_logic
Acin2_to [cin2_rel] [cin2_digital] to_logic
Acin3_to [cin3_rel] [cin3_digital] to_logic
Acin4_to [cin4_rel] [cin4_digital] to_logic
.model to_logic adc_bridge in_low=0.5 in_high=0.5 rise_delay=100p fall_delay=100p

* Controller
* The pins are listed in the order of the wrapper's vectors, most significant bit first.
Acontroller [clk_digital en_digital bias_digital ok_digital cmp_digital load_digital
+ cin4_digital cin3_digital cin2_digital cin1_digital cin0_digital]
+ [cal_digital clamp_digital strobe_digital d4_digital d3_digital d2_digital d1_digital d0_digital rdy_digital
+ sat_digital]
+ controller_model
.model controller_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/inulo_ctrl_cosim.vvp"] delay=100p

* Out of the controller
* The bridges drive the corner's nominal supply, so the drivers below restore the actual rail.
Acal_from [cal_digital] [cal_level] from_logic
Aclamp_from [clamp_digital] [clamp_level] from_logic
Astrobe_from [strobe_digital] [strobe_level] from_logic
Ad0_from [d0_digital] [d0_level] from_logic
Ad1_from [d1_digital] [d1_level] from_logic
Ad2_from [d2_digital] [d2_level] from_logic
Ad3_from [d3_digital] [d3_level] from_logic
Ad4_from [d4_digital] [d4_level] from_logic
Ardy_from [rdy_digital] [rdy_level] from_logic
Asat_from [sat_digital] [sat_level] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-12 t_rise=100p t_fall=100p

* Output drivers
Xcal_out vdd vss cal_level cal io_buf
Xcalb_out vdd vss cal_level calb io_inv
Xclamp_out vdd vss clamp_level clamp io_buf
Xclampb_out vdd vss clamp_level clampb io_inv
Xstrobe_out vdd vss strobe_level strobe io_buf
Xd0_out vdd vss d0_level d0 io_buf
Xd1_out vdd vss d1_level d1 io_buf
Xd2_out vdd vss d2_level d2 io_buf
Xd3_out vdd vss d3_level d3 io_buf
Xd4_out vdd vss d4_level d4 io_buf
Xd0b_out vdd vss d0_level d0b io_inv
Xd1b_out vdd vss d1_level d1b io_inv
Xd2b_out vdd vss d2_level d2b io_inv
Xd3b_out vdd vss d3_level d3b io_inv
Xd4b_out vdd vss d4_level d4b io_inv
Xrdy_out vdd vss rdy_level rdy io_buf
Xsat_out vdd vss sat_level sat io_buf

* Trim readback, from the same levels as the DAC's lines
Xcode0_out vdd vss d0_level code0 io_buf
Xcode1_out vdd vss d1_level code1 io_buf
Xcode2_out vdd vss d2_level code2 io_buf
Xcode3_out vdd vss d3_level code3 io_buf
Xcode4_out vdd vss d4_level code4 io_buf
.ends inulo_logic
