* Inulo analog core
.subckt inulo_core vdd vss vout vref en cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b cmpa ok bias_ok

* bias and trim
xbias vdd vss en vref ib1 iu bias_ok vix vix bias_ref
xdac vdd vss d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b folda foldb iu cal calb trim_dac

* search release: bias started, supply high and VREF present
xsupply vdd vss vref bias_ok ok ib1 supply_ok

* error amplifier
xs1 vdd vss fb vref cal calb clamp clampb v1 vpm folda foldb ib1 ea_stage1
xs2 vdd vss v1 vpm vg cal ea_stage2
xcc vdd vss v1 vout vpm cal calb miller_cap

* pass device and divider
xpf vdd vss vg vout fb calb pass_fb

* offset comparator, V1 against VT
xlat vdd vss v1 vpm strobe cal cmpa cmpab sa_latch
.ends
