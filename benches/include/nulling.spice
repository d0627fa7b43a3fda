* Nulling bench of the trim: bias, DAC and first stage, stage 2 in hold and the latch as loads

xbias vdd 0 en vref ib1 iu ok vix vix bias_ref
xdac vdd 0 d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b folda foldb iu 0 vdd trim_dac
xs1 vdd 0 fb vref 0 vdd 0 vdd v1 vpm folda foldb ib1 ea_stage1
xs2 vdd 0 v1 vpm vg vdd ea_stage2
xlat vdd 0 v1 vpm 0 0 cmpa cmpab sa_latch
rvg vg vdd 1meg

* supply and reference
vdd vdd 0 {vdd}
ren en vdd 1k
vrefs vrefs 0 0.6
rref vrefs vref 10k

* nulling loop of the bench: moves the FB input until V1 sits on VT, so the input it needs is the offset
enull fbs vrefs vpm v1 1e4
rfb fbs fb 10k

* code lines
vd0 d0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vd1 d1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vd2 d2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vd3 d3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vd4 d4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vd0b d0b 0 {vdd*(1 - floor(code/1) + 2*floor(code/2))}
vd1b d1b 0 {vdd*(1 - floor(code/2) + 2*floor(code/4))}
vd2b d2b 0 {vdd*(1 - floor(code/4) + 2*floor(code/8))}
vd3b d3b 0 {vdd*(1 - floor(code/8) + 2*floor(code/16))}
vd4b d4b 0 {vdd*(1 - floor(code/16) + 2*floor(code/32))}
