# Inulo

Inulo is a 1.2 V low-dropout regulator hard macro on SKY130 for an always-on domain that stays alive through link
standby. It regulates VOUT = 2 x VREF from a 1.62 to 1.98 V supply, from -20 to 105 C, for loads of 50 to 200 uA
with 300 pF of decoupling. At every enable it trims its own error-amplifier offset with a 5-bit successive-approximation
search, so the output holds within 10 mV of 1.200 V without fuse trim, and it draws about 27 uA at the typical corner.

The loop uses single-Miller multiloop compensation around three gain stages: a folded-cascode first stage, a
push-pull second stage with a feed-forward transconductor from the first stage's mirror line to the pass gate, and a
pfet_01v8 common-source pass device. The compensation follows "An Analog Integrated Multiloop LDO: From Analysis to
Design", section 3.1, with a series RC from the pass gate to VDD that damps the inner Miller loop.

## Block diagram

```
  EN, VREF --> bias_ref --ib1--> ea_stage1 ---V1---> ea_stage2 ---VG---> pass_fb ---+---> VOUT
                  |               ^    ^   |             ^       Rdmp-Cdmp       |      |
                  | iu            |    |   +---VPM (VT)--+       to VDD          | FB   |
                  v               |    |                                          |      |
               trim_dac ----------+    +------------------------------------------+      |
             (folding nodes)            V1 <----------- miller_cap (Cc, 8 pF) <----------+
                                        V1, VT --> sa_latch --> cmp
  VDD, VREF, ib1, bias_ok --> supply_ok --> ok (to the logic)
  CLK, EN, bias_ok, ok, cmp, LOAD, CODE_IN --> inulo_logic (I/O buffers, bridges, controller)
                                          --> cal, clamp, strobe, d0..d4 (to the core); RDY, SAT, CODE (out)
```

| Cell | Contents | View in sign-off |
|---|---|---|
| `bias_ref` | weak-inversion beta multiplier (lvt, K = 8), start-up that draws nothing once started, `ok` output (`bias_ok`), V-to-I loop that forces VREF across Rdac for the DAC units | drawn, extracted |
| `supply_ok` | 10 MOhm res_high_po divider against VREF with hysteresis, and VREF against 5/19 of the divider with a tail from `ib1`, ANDed with the bias reference's `ok`; starts the search above about 1.5 V with VREF present | drawn, extracted |
| `trim_dac` | 5-bit binary PMOS current DAC into the first stage's folding nodes, with a half unit that is dumped during the comparisons and joins folda after them | drawn, extracted |
| `ea_stage1` | folded cascode with a PMOS-lvt input pair, input short to VREF in cal, V1 clamp to VT | drawn, extracted |
| `ea_stage2` | Mp7 into a 1:4 NMOS mirror (pull-down, off in hold), Mpf from VPM (feed-forward pull-up), Rdmp-Cdmp | drawn, extracted |
| `miller_cap` | 8 pF of cap_mim_m3_1 behind an lvt transmission gate with its bodies on the rails, inner plate held at VT in cal, an lvt source follower that holds V1 within a threshold of VT through supply dips | drawn, extracted |
| `pass_fb` | 40/0.5 um pfet_01v8 pass device, 4 x 100 kOhm res_high_po divider with Cff, hold switch | drawn, extracted |
| `sa_latch` | preamplifier with equal resistive loads and a tail copied from the first stage's mirror (on only during cal), StrongARM latch, SR output stage | drawn, extracted |
| `io_inv`, `io_buf` | transistor buffers between the controller's bridges and the analog inputs | drawn, extracted |
| `inulo_core` | the eight analog leaves placed and wired as one cell | drawn, extracted flat with its top-level wires |
| `inulo_logic`, `inulo` | parents: the logic with the controller, the macro | |

VT is the first stage's own mirror line (VPM). Stage 2 copies the mirror's diode side, so it balances with V1 at VPM,
and the clamp, the latch and the Miller capacitor's inner plate use VPM with no replica branch.

## Ports of the macro

| Port | Direction | Description |
|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V |
| `vss` | supply | ground |
| `vout` | output | 1.200 V, 50 to 200 uA, 300 pF external decoupling |
| `vref` | input | 0.6 V reference, gate load only; within 1% of its value when the search starts |
| `en` | input | CMOS level on vdd; low holds the output off and resets the controller |
| `clk` | input | calibration clock, 0.8 to 1.2 MHz (1 MHz nominal); it must run whenever `rdy` is low and may stop while `rdy` is high |
| `rdy` | output | calibration done: high 16 cycles after calibration ends, once VOUT has settled, and low to request the clock; it is not a power-good flag and stays high through a sag below dropout |
| `sat` | output | high with `rdy` when the search ended at code 0 or 31, every decision the same way: the offset is at the end of the trim range or past it |
| `code0` to `code4` | output | the trim code in use, `code0` the LSB; valid while `rdy` is high, and held with the clock stopped |
| `load` | input | high as EN rises: start from `code_in` instead of searching; driven from logic on `vdd` that stays powered while EN is low, never left floating |
| `code_in0` to `code_in4` | input | the code that `load` applies, `code_in0` the LSB; driven as `load` is |

`load` and `code_in` are read once, on the first clock edge after the reset's release, and must hold still from
before EN rises until `rdy`. Changes after that wait for the next enable.

## Enable and calibration

While EN is low, or until the bias reference reports ok (`bias_ok`), the controller is held in reset with `cal`
high: the pass device is held off, Cc is open with its inner plate at VT, and the second stage's pull-down is off.
After release it waits until `supply_ok` reports the supply above about 1.5 V and VREF present, then 32 cycles for
the bias, then decides five bits, MSB first, in three cycles each (set the bit with V1 clamped to VT, release,
strobe the latch). `cal` then falls, VOUT soft-starts, and `rdy` rises 16 cycles later. The sequence takes 64 cycles
from the release, so `rdy` comes about 67 us after EN at 1 MHz. The code is held until EN falls.

`rdy` low requests the clock. The clock must run whenever `rdy` is low, after EN rises and after a supply dip deep
enough to reset the controller, and you can stop it while `rdy` is high: the controller holds its code without it.
`rdy` marks the calibration done and the code valid. It is not a power-good flag, and it stays high through a sag of
the supply below dropout.

Only EN and `bias_ok` reset the controller. A supply dip that the logic survives (5 us at 1.40 or 1.0 V at every
corner) lowers `supply_ok`, which holds or restarts the search while it runs but does nothing once `rdy` is high, so
the code is kept with the clock stopped and the loop recovers by itself. A deeper dip takes the bias down with it,
which resets every register whatever state it was left in: `rdy` falls, the clock runs again, and the search
repeats. The datasheet gives the depth at which that happens at each corner.

The supply detector's level is 2.5 x VREF, so a missing reference would release it early. A second comparator in
`supply_ok` therefore holds the search until VREF is above 5/19 of VDD, with a tail biased from the first stage's
bias line rather than from VREF. With VREF missing, `rdy` stays low and the pass device stays off. The trim step
scales with VREF, so VREF must be within 1% of its final value when the search starts, 34 cycles after the release.

With EN tied to VDD, the search starts once VDD is above the release level of `supply_ok`. On a ramp of 1 ms or
longer the search runs on a supply still rising just above that level, and on a ramp of 10 ms or longer the supply
is practically at that level throughout; both leave the same error as an enable.

## Modes

| Mode | `load` | What happens after the release | EN to regulation | EN to `rdy` |
|---|---|---|---|---|
| Search | low | bias wait, five decisions, hand-over, `rdy` 16 cycles later; `code` and `sat` report the result | 53.1 to 56.1 us | 66.5 to 67.5 us |
| Stored code | high | `code_in` applied on the first edge, hand-over on the next, `rdy` 16 cycles later | 7.1 to 9.9 us | 20.5 to 21.5 us |
| Test | high | as a stored code, with any code: 15 gives the untrimmed offset, 0 and 31 the ends of the trim | as stored | as stored |

The times are at 1 MHz over the three corners, from the `main` and `stored` benches of `signoff run
signoff/inulo.toml`. In the search, `sat` rises with `rdy` only when every decision went the same way, which needs an
offset within half a step of either end of the trim range or past it. The error after calibration is then no longer
bounded by half a step. With a stored code `sat` stays low. You can store `code` once `rdy` is high and restart
from it with `load` high, which skips the search and lands on the same output. Keep the stored code, `load` and
`code_in` in logic on VDD that stays powered while EN is low, since VOUT and the domain it feeds are off then, and
never leave these pins floating, since a floating pin loads an arbitrary code with `sat` low. Once `rdy` is high
every mode keeps `code`, `sat` and `rdy` through a supply dip that the logic survives, as in the search.

## Layout

Every analog cell is drawn by a short klayout.db script, `layout/CELL.py`, on the device functions of
`layout/devices.py` (MOS fingers, taps, MIM and res_high_po units, via stacks); `layout/draw.py` writes each as its
own top cell in `build/layout/CELL.gds`. Each leaf ties its wells and substrate inside and labels its ports on metal.
`layout/inulo_core.py` then places the eight analog leaves as instances of their GDS and wires them on the track
plan written at the top of the script, so `build/layout/inulo_core.gds` is the analog core as one cell with its
origin at its lower-left corner. `make lef` has Magic write its abstract, `build/layout/inulo_core.lef`.

![The analog core as placed](doc/layout.png)

The bottom row holds `ea_stage1` (mirrored, its pins facing east), `sa_latch` (turned round, its inputs facing the
V1 and VPM runs above it) and `trim_dac`. Above it, `pass_fb` sits under `bias_ref` on the left, `ea_stage2`
(turned, its pins facing west) under `miller_cap` in the middle, and `supply_ok` on the right. VSS runs on metal 4
and VDD on metal 5, down the left edge and along the bottom, and a metal 1 VSS strap runs above the bottom row.
FB, V1 and VPM run on metal 4 and cross the logic lines only at right angles. V1 and VPM keep 4.6 um between them
over the latch and 5.2 um beside the second stage, where a VSS line runs between them. VG runs on metal 3, and
the folding nodes run as a pair on metal 4 under the first stage and the latch to the DAC.

| Cell | Area | Budget | Matching |
|---|---|---|---|
| `inulo_core` | 53134 um2 | 55000 um2 | the eight leaves below, placed and wired |
| `ea_stage1` | 1091 um2 | 4000 um2 | input pair ABBA with dummies at both ends, folding sinks, PMOS mirror and cascodes interdigitated |
| `trim_dac` | 3577 um2 | 4000 um2 | one 7 x 7 array of equal units in a ring of dummies, each bit symmetric about the centre, reference-diode units spread through it, half unit at the centre, folding wires of equal length |
| `ea_stage2` | 4544 um2 | 5000 um2 | NMOS mirror diode among its four outputs with Mp7 beside it, Mpf pair interdigitated, Rdmp of 8 res_high_po segments, Cdmp MIM |
| `miller_cap` | 5015 um2 | 6000 um2 | four MIM units in 2 x 2 with the top plate on VOUT; V1 clamp as two fingers about one V1 column |
| `bias_ref` | 10602 um2 | 12000 um2 | XM1, the eight XM2 units and the four XMb copies in one 3 x 5 common-centroid array with dummies, each XM2 unit in its own well on its source; XM3 and XM4 side by side; the 8 Rb and 30 Rdac segments in one row of 42 with Rb symmetric about its centre and two dummies at each end; Cc and Cs over the resistors |
| `pass_fb` | 5079 um2 | 8000 um2 | pass fingers in one row with the gate strapped at both ends; the four divider units as eight segments each, interleaved about the array's centre with a dummy at each end; Cff beside FB, its top plate on FB |
| `sa_latch` | 1063 um2 | 2000 um2 | one half of the preamplifier, latch and output stage drawn once and placed again mirrored, clock on the axis, each output crossing on its own shielded track |
| `supply_ok` | 7652 um2 | 12000 um2 | the 20 divider units as four segments each in one array with dummies at its ends; both comparator pairs A B B A |
| `io_inv` | 13 um2 | 100 um2 | |
| `io_buf` | 24 um2 | 100 um2 | |

The areas are `CELL.area_um2` of `signoff run signoff/core.toml`, where each budget is a row. With the controller's
logic cells (26 `io_buf`, 7 `io_inv`) and the routed controller's 2123 um2 (`make flow`) beside it, the macro needs
0.0560 mm2. The controller is not yet placed beside the core as one macro cell.

The core's pins, all labelled on metal at its edges (x from the left edge, y from the bottom edge, in um):

| Pin | Edge | Metal | Position |
|---|---|---|---|
| `vss` | left | metal 4 | the whole edge, x 0.3 to 3.3 |
| `vdd` | left | metal 5 | the whole edge, x 0.3 to 3.3 |
| `vout` | left | metal 3 | y 65.9 to 67.3 |
| `vref` | left | metal 2 | y 41.6 |
| `clamp`, `clampb` | bottom | metal 3 | x 53.0, 53.7 |
| `en`, `strobe`, `cmpa` | bottom | metal 3 | x 92.9, 93.7, 94.5 |
| `d1`, `d1b`, `d4`, `d4b`, `d2`, `d2b`, `d3`, `d3b`, `d0`, `d0b`, `cal`, `calb` | bottom | metal 2 | x 146.3 to 165.0, in this order |
| `bias_ok`, `ok` | bottom | metal 4 | x 178.0, 179.0 |

Extraction of the whole core, top-level wires included, puts the wiring capacitances below on the loop's nodes. They
are read from `build/signoff/core/netlists/inulo_core.spice` of `signoff run signoff/core.toml` with
`python3 tools/net_caps.py build/signoff/core/netlists/inulo_core.spice fb xs1_fbg v1 vg`, which sums every
capacitor on a net, coupling to other nets included:

| Net | Extracted | Budget |
|---|---|---|
| FB, divider side (`fb`) | 12.3 fF | 20 fF |
| FB, input gates behind the cal switches (`xs1_fbg`) | 11.6 fF | |
| V1 | 29.8 fF | 30 fF |
| VG | 29.0 fF | 50 fF |

V1 has 0.2 fF of its budget left, so a change to the core's floorplan or to the runs of V1 needs this figure read
again. `make picture` draws the placed core into `doc/layout.png`.

## Results

Every bench runs at tt (1.80 V, 27 C), ss_cold (1.62 V, -20 C, high resistors and capacitors) and ff_hot (1.98 V,
105 C, low ones); rows marked with a temperature run at -20 and 105 C at each corner. The figures are from
`signoff run signoff/inulo.toml`, which simulates the analog core from the flat extraction of its whole layout,
top-level wires included, and every bench that uses a leaf alone from that leaf's extraction. The worst value over
all corners is given. The all-schematic run (`-D layout=`) was not repeated for this design, so this table
gives no schematic figures.

| Row | Limit | Extracted | Worst at |
|---|---|---|---|
| Output error after calibration, tt | +-10 mV | -0.001 mV | tt |
| Output error after calibration, every corner | +-10 mV | -0.016 to 0.092 mV | ff_hot |
| Output error after calibration, 20 mismatch samples | +-10 mV | -1.33 to 1.23 mV | tt sample 3 |
| Output error before trim (code 15), 20 mismatch samples | printed | -10.33 to 5.88 mV | |
| Output error with the clock still running (project row) | +-10 mV | -0.016 to 0.092 mV | ff_hot |
| Enable to calibrated regulation | 100 us | 56.1 us | ss_cold |
| EN to `rdy` (project row) | 100 us | 67.5 us | ss_cold |
| EN to `rdy` at 0.8 MHz (project row) | 100 us | 84.4 us | ss_cold |
| Output error after calibration at 0.8 MHz (project row) | +-10 mV | -0.016 to 0.092 mV | ff_hot |
| Quiescent current after calibration, tt | 35 uA | 26.4 uA | tt |
| Quiescent current after calibration, every corner (project row) | 35 uA | 33.9 uA | ff_hot |
| Phase margin, 50 to 200 uA | 50 deg | 68.0 deg | ff_hot, 50 uA, 105 C |
| Phase margin, stretch | 65 deg | 68.0 deg | ff_hot, 50 uA, 105 C |
| Phase margin on the extracted core (`signoff/core.toml`) | 50 deg | 68.0 deg | ff_hot, 50 uA, 105 C |
| DC PSRR at 200 uA | 50 dB | 71.2 dB | ff_hot, 105 C |
| PSRR at 100 kHz, stretch | 25 dB | 10.7 dB (missed) | ss_cold, -20 C |
| Undershoot, 50 to 100 uA in 1 us | 150 mV | 5.4 mV | ss_cold, 105 C |
| Dropout at 200 uA | 350 mV | 189 mV | ss_cold, -20 C |
| Bias start-up | 20 us | 3.9 us | ss_cold, -20 C |
| V-to-I loop phase margin (project row) | 50 deg | 82.4 deg | ff_hot, 105 C |
| Cc branch resistance at 10 MHz in the loop (project row) | 5 kOhm | 3.78 kOhm | ss_cold, 50 uA, -20 C |
| `rdy` after VOUT settles (project row) | 0 us | 11.4 us | ss_cold |
| VOUT from EN until cal falls (project row) | 0.1 V | 0.019 mV | ss_cold |
| Pass device current while EN is low, VOUT at ground (project row) | 1 uA | 0.0048 uA | ss_cold |
| Pass device current during the search, VOUT at ground (project row) | 1 uA | 0.045 uA | ff_hot |
| VOUT 20 us after a 5 us dip to 1.40 V, clock stopped, 50 and 200 uA (project row) | +-10 mV | 0 mV | every corner |
| Code, `sat` and `rdy` after that dip against before it (project rows) | same | same | every corner |
| VOUT 98 us after a 5 us dip to 1.40, 1.0, 0.5 or 0 V, clock running while `rdy` is low (project row) | +-10 mV | 0 mV | every corner |
| `rdy` and code 98 us after that dip (project rows) | high, same | high, same | every corner |
| Highest VOUT after that dip (project row) | 1.35 V | 1.65 V (missed) | ff_hot, 1.0 V |
| `rdy` at the end of a 10 us ramp with VREF held at 0 V (project row) | low | low | every corner |
| Current out of VOUT in that run (project row) | 1 uA | 0.000015 uA | ss_cold |
| VOUT against twice VREF, VREF rising with 30 us from the ramp's end (project row) | +-2.5 mV | -0.02 to 0.09 mV | ff_hot |
| VREF that the supply detector reports present, both temperatures (project row) | 0.3 to 0.55 V | 0.420 to 0.512 V | ff_hot, -20 C |
| Trim range at the input, each side (project row) | 16 mV | 16.4 mV | ff_hot, 105 C |
| Non-monotonic steps of the trim over 32 codes (project row) | 0 | 0 | every corner |
| Code found at -20 C run at 105 C, 20 samples (project row) | +-10 mV | -2.89 to 1.55 mV | tt sample 7 |
| Code found at 105 C run at -20 C, 20 samples (project row) | +-10 mV | -2.37 to 1.75 mV | tt sample 6 |
| VOUT while disabled at 200 uA (project row) | 0.1 V | 27 uV | ss_cold |
| Second calibration's code against the first (project row) | 0 | 0 | every corner |
| Output error after a 10 us, 100 us or 1 ms supply ramp with EN tied high (project row) | +-2.5 mV | -0.016 to 0.092 mV | ff_hot |
| Output error after a search at the release level, then a step to the corner's supply (project row) | +-2.5 mV | -0.016 to 0.092 mV | ff_hot |
| Offset latch decides 0.2 mV of either sign at VPM, both temperatures (project row) | 1 | 1 | every corner |
| `sat` low after the search, 20 mismatch samples (project row) | 0 | 0 | every sample |
| Output error with 7 mV of either sign at the input (project row) | +-10 mV | -0.631 to 0.827 mV | ff_hot, +7 mV |
| `sat` with 7 mV of either sign at the input (project row) | low | low | every corner |
| End code, `sat` and `rdy` with 25 mV of either sign at the input (project rows) | 0 or 31, high, high | 0 or 31, high, high | every corner |
| Output error from a stored code (project row) | +-10 mV | -0.016 to 0.092 mV | ff_hot |
| Stored code's error against the search's (project row) | 0.5 mV | 0 mV | every corner |
| EN to regulation from a stored code (project row) | 30 us | 9.9 us | ss_cold |
| `rdy` after VOUT settles, from a stored code (project row) | 0 us | 11.6 us | ss_cold |
| Trim range at VOUT from codes 0 and 31, each side (project row) | 32 mV | 32.7 mV | ff_hot |
| Model phase margin against the transistors, 50 and 200 uA | 5 deg | 2.0 deg | ff_hot, 200 uA |
| Model DC loop gain against the transistors (project row) | 3 dB | 0.03 dB | ff_hot, 200 uA |
| Model DC PSRR against the transistors (project row) | 3 dB | 0.20 dB | ss_cold, 50 uA |
| Model trim step against the transistors (project row) | 5% | 2.4% | ss_cold, 50 uA |
| Model trim range at the input, each side (project row) | 16 mV | 16.7 mV | ff_hot, 200 uA |
| Controller bench failures and unknown outputs after reset | 0 | 0 | Icarus |
| Controller routing violations (OpenROAD flow) | 0 | 0 | sky130hd |
| Controller worst setup and hold slack, slow and fast Liberty, 5% derate | 0 ns | 99.4 and 0.199 ns | |

The error after a supply ramp is each corner's error after an enable, since the ramp ends on the same code. The
quiescent current is the analog macro's, with the controller co-simulated as RTL. The routed controller leaks
1.27 uA more at the fast Liberty at 100 C (`make flow`), so at ff_hot the sum is 35.09 uA, just over 35 uA. The
core configuration's row is judged on the extracted netlists only. The datasheet, `doc/datasheet.md`, gives the
typical and spread of every figure, the curves and the error budget.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the project's machines and is not part of
this repository. Only a last line of SIGNOFF PASS is signed off. It runs two configurations:

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/inulo.toml` | models | every bench of the macro at every corner, with every analog cell extracted, against the limits locked in `signoff/inulo.limits.toml`, and the planted circuit and logic faults |
| `signoff/core.toml` | analog | DRC in KLayout and Magic, LVS in netgen and the area of each drawn cell, the extracted phase margin at every corner, load and temperature, against `signoff/core.limits.toml`, and the planted layout faults |

`signoff/core.toml` ends SIGNOFF PASS. `signoff/inulo.toml` ends SIGNOFF OPEN, because one project row, the highest
VOUT after a supply dip (`dip_overshoot`), is missed and stands in `signoff/pending`, which CI prints with its
reason. Every other row is met and every planted fault is caught. The planted faults are these:

| Fault | What it plants | Caught by |
|---|---|---|
| `no_damping` | Rdmp-Cdmp left out of `ea_stage2` | row `phase_margin` |
| `narrow_rdac` | Rdac drawn 0.35 um wide in `bias_ref`, its schematic and its layout, which halves the trim step | row `model_trim_span` on the model bench |
| `cmp_sense` | the controller reads the latch's output with the wrong sense | the controller's testbench |
| `sat_last_decision` | `sat` taken from the first and last decisions alone, so it also rises at 14 codes inside the range | the controller's testbench |
| `cc_plates_turned` | Cc's plates turned round in the layout script | LVS of `miller_cap` |
| `fb_tap_moved` | FB tapped between the third and fourth divider units in the layout script | LVS of `pass_fb` |

## Running it

On a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make main` | the whole macro from EN rising through calibration to regulation, at tt, at 1 MHz and at 0.8 MHz (about 1.5 minutes on a fresh clone) |
| `make bench BENCH=stab CORNER=ss_cold` | one bench at one corner while you design |
| `make layout` | writes the ten drawn leaf cells and the placed core to `build/layout/CELL.gds` |
| `make picture` | draws the placed core into `doc/layout.png` |
| `make lef` | writes the core's abstract, `build/layout/inulo_core.lef`, with Magic; `LEF_CELL=sa_latch` writes a leaf's |
| `make logic` | the controller's self-checking testbench in Icarus Verilog |
| `make flow` | the controller through the stock OpenROAD flow on sky130hd, timed at the slow and fast Liberty, with its leakage (about 100 s) |
| `make model-sweeps` | the Verilog-A model's line and load sweeps over all 32 codes at every corner, and their plots |
| `make plots` | the datasheet's curves from the run folders of the last `signoff run signoff/inulo.toml` |
| `make check` | the Python tests, then `signoff run` on both configurations, then the open items (the whole of `bash .ci/run` took 34.2 minutes on 8 cores in a fresh clone with an empty HOME) |

`bash .ci/run` installs the packages first (`requirements.txt`, Debian's make and patch, and the klayout module when
`$PYTHON_EXE` has none) and then runs `make check`.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `trim_dac.spice` is written by `tools/gen_trim_dac.py` |
| `layout/` | `devices.py`, the device functions; one klayout.db script per drawn cell; `draw.py`, which writes them; `render.py`, which draws the picture; `lef.tcl`, which has Magic write a cell's LEF |
| `benches/` | ngspice decks, one figure family each; `corenet.py`, which flattens `inulo_core` into one subcircuit of devices, as its extraction is; `stab.py`, which opens that flat core at the first stage's FB-side input gates and at Cc's series switches, puts the probes of `stab.sp` there and runs it; `loopgain.py`, which reads the stability sweeps; `offset.py`, which puts an offset source at the FB-side input gates of the flat core and runs `offset.sp`; `stab_leaves.sp`, the same loops with the probes at the leaf cells' ports, for the model bench |
| `rtl/` | the calibration controller, its co-simulation wrapper and its testbench |
| `model/` | the small-signal model in Python (numpy, scipy, control), and the Verilog-A model (`*.va`) with its fitting bench |
| `flow/` | the controller's OpenROAD flow script, its constraints and its report reader |
| `tools/` | the trim DAC's netlist writer, the datasheet's plot script and its table reader, and `net_caps.py`, which sums the capacitance on nets of an extracted netlist |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `tests/cases/` | pytest cases for the model, the measurement scripts, the core's flattening and the stab and offset benches' rewrites |
| `tests/faults/` | the planted faults, each a patch that sign-off applies to a copy |
| `doc/design_review.rst` | findings of the design reviews and the test that covers each |
| `doc/datasheet.md` | the datasheet, with its curves in `doc/*.png` |
| `doc/layout.png` | the drawn cells |
| `doc/design-notes.md` | failures met during the design, with cause and fix |
