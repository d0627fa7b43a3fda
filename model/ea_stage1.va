// First stage, folded cascode
`include "disciplines.vams"

module inulo_ea_stage1(vdd, vss, fb, ref, cal, calb, clamp, clampb, v1, vpm, folda, foldb, bias);
inout vdd, vss, fb, ref, cal, calb, clamp, clampb, v1, vpm, folda, foldb, bias;
electrical vdd, vss, fb, ref, cal, calb, clamp, clampb, v1, vpm, folda, foldb, bias;
`include "inulo.vams"

parameter real gm1 = 70e-6 from (0:inf);
parameter real itail = 6e-6 from (0:inf);
parameter real vos = 0;
parameter real gfold = 40e-6 from (0:inf);
parameter real cfold = 0.2e-12 from [0:inf);
parameter real vfold = 0.25;
parameter real gmm = 40e-6 from (0:inf);
parameter real vsgm = 0.6;
parameter real ro1 = 20e6 from (0:inf);
parameter real v1q = 1.1;
parameter real vdq = 1.8;
parameter real gsup = 0;
parameter real kv = 0;
parameter real share = 1 from (0:1];
parameter real c1 = 0.1e-12 from [0:inf);
parameter real cpm = 0.1e-12 from [0:inf);
parameter real cin = 0.5e-12 from [0:inf);
parameter real rsw = 5e3 from (0:inf);
parameter real rbias = 1e6 from (0:inf);

real supply, in_cal, gate, vid, id, mirror;

analog begin
  supply = V(vdd, vss);
  in_cal = switched(V(cal, vss), supply);

  // input pair: the FB gate follows REF in cal
  gate = (1 - in_cal)*V(fb, vss) + in_cal*V(ref, vss);
  vid = gate - V(ref, vss) - vos;
  id = itail*tanh(gm1*vid/itail)/share;
  I(vss, foldb) <+ -0.5*id;
  I(vss, folda) <+ 0.5*id;
  I(fb, vss) <+ (1 - in_cal)*cin*ddt(V(fb, vss));
  I(ref, vss) <+ cin*ddt(V(ref, vss));

  // cascodes carry their share of the folding nodes' change, the sinks and the pair the rest
  I(vpm, foldb) <+ -share*gfold*(V(foldb, vss) - vfold);
  I(v1, folda) <+ -share*gfold*(V(folda, vss) - vfold);
  I(foldb, vss) <+ (1 - share)*gfold*(V(foldb, vss) - vfold);
  I(folda, vss) <+ (1 - share)*gfold*(V(folda, vss) - vfold);
  I(folda, vss) <+ cfold*ddt(V(folda, vss));
  I(foldb, vss) <+ cfold*ddt(V(foldb, vss));

  // mirror diode on VPM, its copy into V1; kv is the share of a supply change that VPM does not follow
  mirror = gmm*(V(vdd, vpm) - vsgm - kv*(V(vdd, vss) - vdq));
  I(vdd, vpm) <+ mirror;
  I(vdd, v1) <+ mirror;
  I(vpm, vss) <+ cpm*ddt(V(vpm, vss));

  // high-impedance node V1, and the current that a supply change drives into it
  I(v1, vss) <+ (V(v1, vss) - v1q)/ro1;
  I(vdd, v1) <+ gsup*(V(vdd, vss) - vdq);
  I(v1, vss) <+ c1*ddt(V(v1, vss));

  // V1 stays within the rails
  I(v1, vdd) <+ 1e-3*softplus(V(v1, vdd) + 0.02, 0.005);
  I(vss, v1) <+ 1e-3*softplus(V(vss, v1) + 0.02, 0.005);

  // clamp of V1 to VT
  I(v1, vpm) <+ switched(V(clamp, vss), supply)*V(v1, vpm)/rsw;

  // bias input and unused complements
  I(bias, vss) <+ V(bias, vss)/rbias;
  I(calb, vss) <+ 1e-12*V(calb, vss);
  I(clampb, vss) <+ 1e-12*V(clampb, vss);
end
endmodule
