// Pass device and feedback divider
`include "disciplines.vams"

module inulo_pass_fb(vdd, vss, vg, vout, fb, holdb);
inout vdd, vss, vg, vout, fb, holdb;
electrical vdd, vss, vg, vout, fb, holdb;
`include "inulo.vams"

parameter real ispec = 1e-4 from (0:inf);
parameter real vth = 0.5;
parameter real n = 1.3 from (0:inf);
parameter real lambda = 0.1 from [0:inf);
parameter real theta = 0 from [0:inf);
parameter real sigma = 0 from [0:inf);
parameter real ut = 0.02585 from (0:inf);
parameter real cgs = 0.2e-12 from [0:inf);
parameter real cgd = 20e-15 from [0:inf);
parameter real cdb = 50e-15 from [0:inf);
parameter real r1 = 200e3 from (0:inf);
parameter real r2 = 200e3 from (0:inf);
parameter real cff = 0.5e-12 from [0:inf);
parameter real cfb = 0.1e-12 from [0:inf);
parameter real rhold = 5e3 from (0:inf);

real supply, vsg, vsd, threshold, forward, reverse, overdrive, id;

analog begin
  supply = V(vdd, vss);
  vsg = V(vdd, vg);
  vsd = V(vdd, vout);

  // pass current, EKV form in VSG and VSD with drain-induced barrier lowering, fitted at the corner
  threshold = vth - sigma*vsd;
  forward = pow(ln(1 + exp((vsg - threshold)/(2*n*ut))), 2);
  reverse = pow(ln(1 + exp((vsg - threshold - n*vsd)/(2*n*ut))), 2);
  overdrive = 2*n*ut*ln(1 + exp((vsg - threshold)/(2*n*ut)));
  // the length modulation takes VSD's positive part, so a reversed device never changes sign
  id = ispec*(forward - reverse)*(1 + lambda*softplus(vsd, 0.01))/(1 + theta*overdrive);
  I(vdd, vout) <+ id;

  // gate and drain capacitances
  I(vg, vdd) <+ cgs*ddt(V(vg, vdd));
  I(vg, vout) <+ cgd*ddt(V(vg, vout));
  I(vout, vss) <+ cdb*ddt(V(vout, vss));

  // divider with Cff
  I(vout, fb) <+ V(vout, fb)/r1 + cff*ddt(V(vout, fb));
  I(fb, vss) <+ V(fb, vss)/r2 + cfb*ddt(V(fb, vss));

  // hold switch lifts VG to VDD while holdb is low
  I(vdd, vg) <+ (1 - switched(V(holdb, vss), supply))*V(vdd, vg)/rhold;
end
endmodule
