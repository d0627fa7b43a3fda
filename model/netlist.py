"""Model netlist: the modules under the cells' names"""

MODULES = {
    "ea_stage1": "vdd vss fb ref cal calb clamp clampb v1 vpm folda foldb bias",
    "trim_dac": "vdd vss d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b folda foldb ibias cal calb",
    "ea_stage2": "vdd vss v1 vpm vg hold",
    "miller_cap": "vdd vss v1 vout vt cal calb",
    "pass_fb": "vdd vss vg vout fb holdb",
}

# Stand-ins: the fitted parameters carry the bias reference's currents, and the latch is only its input load.
STAND_INS = """.subckt bias_ref vdd vss en vref ib1 iu ok vix vifb
rok ok vdd 1k
rib1 ib1 vss 1meg
riu iu vss 1meg
rvix vix vss 1meg
rvifb vifb vss 1meg
ren en vss 1g
.ends bias_ref

.subckt supply_ok vdd vss vref bias_ok ok bias
rok ok vdd 1k
rbias bias_ok vss 1meg
rib bias vss 1meg
.ends supply_ok

.subckt sa_latch vdd vss inp inn clk en q qb
cinp inp vss {cin}
cinn inn vss {cin}
rq q vss 1meg
rqb qb vss 1meg
rclk clk vss 1g
ren en vss 1g
.ends sa_latch
"""


def model_line(cell, values):
    names = " ".join(f"{key}={value:.10g}" for key, value in values.items())
    return f".model {cell}_fit inulo_{cell} {names}"


def write(path, parameters):
    """Write the model netlist from {cell: {parameter: value}}, with the latch's input load under 'latch'."""
    lines = ["* Verilog-A model of the regulator's cells", "* Written by the model bench from its fitted parameters.", ""]
    for cell, ports in MODULES.items():
        lines += [f".subckt {cell} {ports}", f"n{cell} {ports} {cell}_fit", f".ends {cell}",
                  model_line(cell, parameters[cell]), ""]
    lines.append(STAND_INS.replace("{cin}", f"{parameters['latch']['cin']:.6g}"))
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
