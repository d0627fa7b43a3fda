// Controller pins for d_cosim
`timescale 1ns / 1ps

// d_cosim gives the first pin of its list to the most significant bit of a vector, so each vector
// is split in the order of the instance's pin list.
module inulo_ctrl_cosim (
    input  wire [10:0] pins_in,
    output wire [9:0]  pins_out
);

  wire       clk;
  wire       en;
  wire       bias_ok;
  wire       supply_ok;
  wire       cmp;
  wire       load;
  wire [4:0] code_in;
  wire       cal;
  wire       clamp;
  wire       strobe;
  wire [4:0] code;
  wire       rdy;
  wire       sat;

  assign {clk, en, bias_ok, supply_ok, cmp, load, code_in} = pins_in;
  assign pins_out = {cal, clamp, strobe, code, rdy, sat};

  inulo_ctrl controller (.*);

endmodule
