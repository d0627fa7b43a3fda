// Second stage, class AB with feed-forward
`include "disciplines.vams"

module inulo_ea_stage2(vdd, vss, v1, vpm, vg, hold);
inout vdd, vss, v1, vpm, vg, hold;
electrical vdd, vss, v1, vpm, vg, hold;
electrical nd, nr;
`include "inulo.vams"

parameter real gm2 = 100e-6 from (0:inf);
parameter real tau2 = 5e-9 from [0:inf);
parameter real gmf = 100e-6 from [0:inf);
parameter real i2 = 2e-6 from (0:inf);
parameter real inet = 0;
parameter real vsg2 = 0.6;
parameter real vsgf = 0.6;
parameter real gdown = 0.05e-6 from [0:inf);
parameter real gup = 0.05e-6 from [0:inf);
parameter real vgq = 0.6;
parameter real vdq = 1.8;
parameter real cg = 0.1e-12 from [0:inf);
parameter real rdmp = 54e3 from (0:inf);
parameter real cdmp = 6e-12 from [0:inf);
parameter real cin1 = 20e-15 from [0:inf);
parameter real cinf = 0.1e-12 from [0:inf);
parameter real cgdf = 10e-15 from [0:inf);

real supply, on, sink, source;

analog begin
  supply = V(vdd, vss);
  on = 1 - switched(V(hold, vss), supply);

  // V1's source-gate voltage through the NMOS mirror's pole
  I(nd, vss) <+ V(nd, vss) - V(vdd, v1);
  I(nd, vss) <+ tau2*ddt(V(nd, vss));

  // pull-down from V1, off in hold, and pull-up from VPM
  sink = on*softplus(i2 - inet + gm2*(V(nd, vss) - vsg2), 0.05*i2);
  source = softplus(i2 + gmf*(V(vdd, vpm) - vsgf), 0.05*i2);
  I(vg, vss) <+ sink;
  I(vdd, vg) <+ source;

  // output conductance to each rail
  I(vg, vss) <+ gdown*(V(vg, vss) - vgq);
  I(vg, vdd) <+ gup*(V(vg, vdd) + (vdq - vgq));
  I(vg, vss) <+ cg*ddt(V(vg, vss));

  // VG stays within the rails
  I(vg, vdd) <+ 1e-3*softplus(V(vg, vdd) + 0.02, 0.005);
  I(vss, vg) <+ 1e-3*softplus(V(vss, vg) + 0.02, 0.005);

  // Rdmp-Cdmp to VDD
  I(vg, nr) <+ V(vg, nr)/rdmp;
  I(nr, vdd) <+ cdmp*ddt(V(nr, vdd));

  // gate loads of Mp7 and Mpf
  I(v1, vdd) <+ cin1*ddt(V(v1, vdd));
  I(vpm, vdd) <+ cinf*ddt(V(vpm, vdd));
  I(vpm, vg) <+ cgdf*ddt(V(vpm, vg));
  I(hold, vss) <+ 1e-12*V(hold, vss);
end
endmodule
