#!/usr/bin/env python3
"""Trim DAC netlist writer"""
import sys

UNIT = "sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58"
SWITCH = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42"
REFERENCE_UNITS = 15


def netlist():
    lines = [
        "* Trim current DAC",
        "* Written by tools/gen_trim_dac.py; edit the script, not this file.",
        ".subckt trim_dac vdd vss d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b folda foldb ibias cal calb",
        "",
        f"* reference diode, {REFERENCE_UNITS} units",
    ]
    for index in range(REFERENCE_UNITS):
        reason = ("unit, lvt keeps Vsg under 0.75 V, 18 um2 for matching; 15 units set the step near 1.1 mV"
                  if index == 0 else "unit")
        lines.append(f"XMr{index} ibias ibias vdd vdd {UNIT} ; {reason}")
    for bit in range(5):
        count = 2 ** bit
        lines += ["", f"* bit {bit}, {count} unit{'s' if count > 1 else ''}"]
        for index in range(count):
            lines.append(f"XMu{bit}_{index} unit{bit} ibias vdd vdd {UNIT} ; unit")
        lines.append(f"XMsa{bit} folda d{bit} unit{bit} vss {SWITCH} ; NMOS, the folding nodes sit near 0.3 V")
        lines.append(f"XMsb{bit} foldb d{bit}b unit{bit} vss {SWITCH} ; minimum area, little charge at a code change")
    lines += [
        "",
        "* half LSB with the bits, after cal only",
        "* The 31 units balance between codes 15 and 16, so a part with no offset would sit on a tie, half an LSB",
        "* out. One unit on folda after cal, dumped during the comparisons, balances the running DAC on code 15,",
        "* and the search, which ends one LSB wide on one side of zero, leaves a residual of +-1/2 LSB.",
        f"XMhalf half ibias vdd vdd {UNIT} ; unit",
        f"XMhc folda calb half vss {SWITCH} ; after cal, to the bits' side",
        f"XMhd vss cal half vss {SWITCH} ; in cal, dumped",
        "",
        ".ends trim_dac",
        "",
    ]
    return "\n".join(lines)


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "cells/trim_dac.spice"
    with open(target, "w") as handle:
        handle.write(netlist())
    print(f"wrote {target}")
