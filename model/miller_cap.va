// Miller capacitor with cal switches
`include "disciplines.vams"

module inulo_miller_cap(vdd, vss, v1, vout, vt, cal, calb);
inout vdd, vss, v1, vout, vt, cal, calb;
electrical vdd, vss, v1, vout, vt, cal, calb;
electrical ni;
`include "inulo.vams"

parameter real cc = 8e-12 from (0:inf);
parameter real rsw = 2e3 from (0:inf);
parameter real cpar = 0.1e-12 from [0:inf);
parameter real rhold = 20e3 from (0:inf);

real supply;

analog begin
  supply = V(vdd, vss);

  // Cc from VOUT to the inner plate, with its bottom-plate load
  I(vout, ni) <+ cc*ddt(V(vout, ni));
  I(ni, vss) <+ cpar*ddt(V(ni, vss));

  // series gate, open in cal, and the plate hold to VT in cal
  I(ni, v1) <+ switched(V(calb, vss), supply)*V(ni, v1)/rsw;
  I(ni, vt) <+ switched(V(cal, vss), supply)*V(ni, vt)/rhold;
  I(ni, vss) <+ 1e-12*V(ni, vss);
end
endmodule
