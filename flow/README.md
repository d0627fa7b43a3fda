# Controller flow

This folder takes the calibration controller `rtl/inulo_ctrl.sv` through the kit's stock OpenROAD flow scripts on
sky130hd to a routed block, then times that block itself. Run `make flow` from the repository's root. The script
empties `build/flow/`, runs the flow from synthesis to the final routed database, times the result in four
OpenROAD sessions and prints the figures. The sign-off bench `flow` runs the same command, so nothing from an
earlier run is read. All products stay in `build/flow/`, with the flow's log in `build/flow/flow.log` and the
timing sessions' logs in `build/flow/timing/`.

| File | Contents |
|---|---|
| `config.mk` | design, Liberty corners, hold margin, floorplan, threads and router seed |
| `constraint.sdc` | clock, derates, port delays and the bound on the asynchronous enables |
| `run.sh` | the flow, the timing sessions and the figures |
| `time.tcl` | one timing session on the routed block |
| `figures.py` | reads the route and timing reports and prints the bench's figures |

## Constraints

| Item | Value |
|---|---|
| `clk` | 1000 ns (1 MHz), uncertainty 0.1 ns |
| Derate | 5% early and late, on cells and nets |
| `cmp` | input delay 0 to 200 ns |
| `load`, `code_in` | input delay 0 to 200 ns; they hold still from before EN rises until `rdy` |
| Outputs | output delay 0 to 200 ns, 10 fF load |
| `en`, `bias_ok`, `supply_ok` | 100 ns bound into their synchronisers, no hold or removal check |
| Input drive | sky130_fd_sc_hd__buf_4 |
| Hold margin of the flow's repair | 0.2 ns |

`en` and `bias_ok` only clear the two-stage reset synchroniser, which releases on a clock edge, and `supply_ok`
enters a two-stage synchroniser of its own, so they are timed against a fixed bound instead of the clock. The synchroniser's output, which clears the rest of the registers, is
timed as usual, with recovery and removal checks.

## Corners

The flow repairs at both Liberty corners (CORNERS = slow fast). The platform ships only the typical Liberty, so
`config.mk` names the kit's slow and fast files. Each timing session loads one Liberty and extracts the routed
wires with the platform's OpenRCX rules, which have one nominal set and no RC corners.

| Session | Liberty | Used for |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | setup and hold slack |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | setup and hold slack |
| typical | sky130_fd_sc_hd__tt_025C_1v80 | power and leakage |
| fast_hot | sky130_fd_sc_hd__ff_100C_1v95 | leakage beside the macro's fast, hot corner |

The power is an estimate. Every input but the clock, `load` and `code_in` makes 0.1 transitions per clock period,
`load` and `code_in` make none, and the timer propagates activity to the inner nets. After calibration the controller holds its code and only the clock
toggles, so the figure is high for a part in regulation. With the clock stopped only the leakage is left:
`leakage_typical_ua`, `leakage_fast_ua` and `leakage_fast_hot_ua` are the leakage column of the power report at the
typical, fast (-40 C) and fast (100 C) Liberty, divided by that Liberty's supply.

## Results

From `make flow`, the command that the sign-off bench `flow` runs, with the files in this folder (NUM_CORES = 2,
OR_SEED = 7):

| Figure | Result | Limit |
|---|---|---|
| `route_violations` | 0 | 0 |
| `setup_slack_ns` | 99.402 ns | 0 |
| `hold_slack_ns` | 0.199 ns | 0 |
| `cells` | 229 | |
| `area_um2` | 2123.3 um2 | |
| `power_uw` | 5.157 uW, estimate | |

The worst setup slack is on the 100 ns bound from `supply_ok` at the slow Liberty. The worst clocked setup path,
from `code_in[4]` to `code[4]`, has 795.8 ns of slack at the slow Liberty. The worst hold slack is at the fast
Liberty, 0.199 ns, the margin that the flow's repair leaves. Synthesis gives 191 cells, 27 of them registers, and
the flow adds clock and repair buffers.
