// Trim current DAC
`include "disciplines.vams"

module inulo_trim_dac(vdd, vss, d0, d1, d2, d3, d4, d0b, d1b, d2b, d3b, d4b, folda, foldb, ibias, cal, calb);
inout vdd, vss, d0, d1, d2, d3, d4, d0b, d1b, d2b, d3b, d4b, folda, foldb, ibias, cal, calb;
electrical vdd, vss, d0, d1, d2, d3, d4, d0b, d1b, d2b, d3b, d4b, folda, foldb, ibias, cal, calb;
`include "inulo.vams"

parameter real iunit = 70e-9 from [0:inf);
parameter real half = 1 from [0:inf);
parameter real rbias = 1e6 from (0:inf);

real supply, code;

analog begin
  supply = V(vdd, vss);

  // Each side's current is given about 16 units, which the first stage's fitted operating point already
  // carries; the running DAC at code 15 puts 16 units on each side.
  code = switched(V(d0, vss), supply) + 2*switched(V(d1, vss), supply) + 4*switched(V(d2, vss), supply)
       + 8*switched(V(d3, vss), supply) + 16*switched(V(d4, vss), supply);
  I(vdd, folda) <+ iunit*(code - 16);
  I(vdd, foldb) <+ iunit*(15 - code);

  // half unit: dumped in cal, on folda after cal
  I(vdd, folda) <+ half*iunit*switched(V(calb, vss), supply);

  // bias input and unused complements
  I(vdd, ibias) <+ V(vdd, ibias)/rbias;
  I(d0b, vss) <+ 1e-12*V(d0b, vss);
  I(d1b, vss) <+ 1e-12*V(d1b, vss);
  I(d2b, vss) <+ 1e-12*V(d2b, vss);
  I(d3b, vss) <+ 1e-12*V(d3b, vss);
  I(d4b, vss) <+ 1e-12*V(d4b, vss);
  I(cal, vss) <+ 1e-12*V(cal, vss);
end
endmodule
