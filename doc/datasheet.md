# Inulo datasheet

Inulo is a 1.2 V low-dropout regulator hard macro on SKY130 for an always-on domain. It runs from a 1.62 to 1.98 V
supply and a 0.6 V reference, delivers 50 to 200 uA into 300 pF of decoupling, and trims its own error-amplifier
offset with a 5-bit successive-approximation search each time you enable it, so it needs no fuse trim. After
calibration the calibration clock can stop, and the macro draws about 27 uA at the typical corner.

The loop is a three-stage single-Miller multiloop design after "An Analog Integrated Multiloop LDO: From Analysis to
Design", section 3.1: a folded-cascode first stage, a push-pull second stage with a feed-forward transconductor, and
a pfet_01v8 pass device, with one 8 pF Miller capacitor from VOUT to the first stage's output and a series RC from
the pass gate to VDD that damps the inner loop.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V |
| `vss` | supply | ground |
| `vout` | output | 1.200 V, 50 to 200 uA, 300 pF of external decoupling |
| `vref` | input | 0.6 V reference, gate load only; within 1% of its value when the search starts |
| `en` | input | CMOS level on vdd; low holds the output off and resets the controller |
| `clk` | input | calibration clock, 0.8 to 1.2 MHz; it must run whenever `rdy` is low, and may stop while `rdy` is high |
| `rdy` | output | calibration done: high 16 cycles after calibration ends, once VOUT has settled; low requests the clock. Not a power-good flag: it stays high through a supply sag below dropout |
| `sat` | output | high with `rdy` when the search ended at code 0 or 31 with every decision the same way |
| `code0` to `code4` | output | the trim code in use, `code0` the LSB; valid while `rdy` is high, held with the clock stopped |
| `load` | input | high as EN rises to start from `code_in` without a search; from logic on `vdd` that stays powered while EN is low, never floating |
| `code_in0` to `code_in4` | input | the code that `load` applies, `code_in0` the LSB; driven as `load` is |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.62 | 1.80 | 1.98 | V |
| Temperature | -20 | 27 | 105 | C |
| Load current | 50 | | 200 | uA |
| Output decoupling | | 300 | | pF |
| Reference | | 0.600 | | V |
| Calibration clock | 0.8 | 1 | 1.2 | MHz |

The three sign-off corners are tt (typical models, 1.80 V, 27 C), ss_cold (slow models with high resistors and
capacitors, 1.62 V, -20 C) and ff_hot (fast models with low ones, 1.98 V, 105 C). Benches marked with a temperature
run at -20 and 105 C at each corner.

## Enable and calibration

![Enable at tt](enable.png)

Hold EN low to keep the output off. While EN is low, or until the bias reference reports ok, the controller is held
in reset with `cal` high: the pass device is off, the Miller capacitor is open with its inner plate at VT, and the
amplifier's input is shorted to VREF. After release the controller waits until the supply detector reports VDD
above about 1.5 V, then 32 clock cycles for the bias, then decides the five trim bits MSB first, three cycles each:
the bit is set with V1 clamped to VT, V1 is released, and the latch is strobed. `cal` then falls, VOUT soft-starts at
the first stage's current into Cc, and `rdy` rises 16 cycles later, once VOUT has settled. Release to `rdy` is 64
cycles, so `rdy` comes about 67 us after EN at 1 MHz and 84 us at 0.8 MHz.

`rdy` low requests the clock. Run the clock, from 0.8 to 1.2 MHz, whenever `rdy` is low while EN is high: after EN
rises and after a supply dip that resets the controller. While `rdy` is high you can stop it. The code is held in
the controller's registers until EN falls, and the output error and the current are the same with the clock running
or stopped (table below). `rdy` tells you that the calibration is done and the code is valid. It is not a power-good
flag: it stays high through a sag of the supply below dropout, when VOUT is not in regulation.

Only EN and the bias reference reset the controller. A supply dip that the bias reference rides through lowers the
supply detector's output, which holds or restarts the search while it runs but is ignored once `rdy` is high, so
the code, `rdy` and VOUT come back by themselves with the clock stopped. A deeper dip takes the bias reference's
`ok` down, which resets every register: `rdy` falls, and once the supply is back and the clock runs again the search
repeats and lands on the same code. The depth at which that happens depends on the corner:

| Corner | Deepest 5 us dip that keeps the code | Shallowest that resets the controller |
|---|---|---|
| tt | 0.6 V | 0.5 V |
| ss_cold | 0.7 V | 0.6 V |
| ff_hot | 0.5 V | 0.4 V |

These come from the `brownout` bench swept in 0.1 V steps (`signoff sim signoff/inulo.toml brownout --corner CORNER
--samples 0 --at iload=50u --at vdip=...`, extracted cells); a dip between the two columns may go either way. The
controller's registers are modelled as holding their state as long as the bias reference reports ok, whatever the
supply. Every dip below, 5 us long with 1 us edges at 50 uA, ends with VOUT back to within 0 mV of its level before
the dip, `rdy` high and the same code 98 us after the supply returns (`signoff run signoff/inulo.toml`, `brownout`
bench, extracted cells). The lowest and the highest VOUT are:

| Dip | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1.40 V | 1.022 to 1.354 V | 1.091 to 1.295 V | 0.989 to 1.374 V |
| 1.0 V | 0.279 to 1.369 V | 0.265 to 1.283 V | 0.806 to 1.652 V |
| 0.5 V | resets, no overshoot | resets, no overshoot | 0.005 to 1.301 V |
| 0 V | resets, no overshoot | resets, no overshoot | resets, no overshoot |

The overshoot on the supply's return is above the 1.35 V that the domain on VOUT may see at four of these points
(the row `dip_overshoot` is open). A 1 us supply edge that follows a dip into dropout is the worst case; a slower
return lowers it.

The supply detector's release level is 2.5 x VREF, so a missing reference would release it early. A second
comparator in it holds the search until VREF is above 5/19 of VDD (0.42 to 0.51 V over the corners and both
temperature ends, `vref_level` bench), with its tail biased from the bias reference's line and not from VREF. With
VREF held at 0 V, `rdy` stays low and no current leaves VOUT. The check only tells a present reference from a
missing one. The trim step scales with VREF, so VREF must be within 1% of its final value when the search starts,
34 clock cycles after the supply detector releases: an offset of 16 mV searched at 1% low leaves 0.3 mV at VOUT.
A reference that rises as 0.6 V x (1 - exp(-t/30 us)) from the end of a 10 us supply ramp releases the search at
0.43 to 0.51 V and still ends within 0.09 mV of twice VREF (`ramp` bench), but only because the nominal part's code
sits near the middle of the range.

If you tie EN to VDD, the search starts once VDD passes the supply detector's release level (table below). On a
ramp of 1 ms or longer the search runs on a supply that is still rising, just above that level, and on a ramp of
10 ms or longer the supply is practically at the release level throughout the search. Both end with the same error
as an enable.

## Modes

| Mode | Set up before EN rises | After the release | EN to regulation | EN to `rdy` |
|---|---|---|---|---|
| Search | `load` low | 32-cycle bias wait, five decisions, hand-over, `rdy` 16 cycles later | 53.1 to 56.1 us | 66.5 to 67.5 us |
| Stored code | `load` high, `code_in` = a code that `code` gave | `code_in` applied on the first edge, hand-over on the next, `rdy` 16 cycles later | 7.1 to 9.9 us | 20.5 to 21.5 us |
| Test | `load` high, any `code_in` | as a stored code; 15 gives the untrimmed offset, 0 and 31 the ends of the trim | as stored | as stored |

![Search, then starts from the stored code and from codes 0 and 31, at tt](stored.png)

`load` and `code_in` are read once, on the first clock edge after the reset's release, so they must hold still from
before EN rises until `rdy`. A change after that waits for the next enable. To restart from a stored code, read
`code` once `rdy` is high, keep it in logic on VDD that stays powered while EN is low, and raise `load` with that
code on `code_in` before the next enable. Do not keep it in the domain that VOUT feeds, which is off while EN is low,
and never leave `load` or `code_in` floating: a floating pin loads an arbitrary code with `sat` low. The macro then
lands on the output that the search gave, in a third of the time, and `sat` stays low. A low supply before `rdy`
holds the pass off and keeps the stored code, which is handed over once the supply detector reports the supply back.
Once `rdy` is high every mode keeps `code`, `sat` and `rdy` through a supply dip that the logic survives.

In the search, `sat` rises with `rdy` when every decision went the same way, that is when the search ended at code 0
or 31. That needs an offset within half a step of either end of the trim range or past it, so `sat` high means that
the error after calibration may no longer be bounded by half a step (error budget below). With 25 mV at the input, past the 16 mV range, the search ends at the end code, raises `sat` and `rdy`,
and leaves 12.0 to 18.2 mV at VOUT over the corners (`offset` bench of `signoff run signoff/inulo.toml`, a source in
series with the FB-side input gates of the extracted first stage). With 7 mV the error stays within 0.83 mV and
`sat` stays low.

## Electrical characteristics

VDD, temperature and models as at the corners above, 50 uA load and 300 pF unless stated. Least and Greatest
are over the three corners and, for benches that sweep it, both temperatures; Typical is the tt corner (two values
where the bench runs tt at -20 and 105 C). The figures are from `signoff run signoff/inulo.toml`, which simulates
the analog core from the flat extraction of its whole layout (view: extracted), with the calibration clock at 1 MHz. The table is
printed by `python3 tools/datasheet_table.py` from that run's folders.

| Parameter | Unit | Least | Typical (tt) | Greatest | Runs |
|---|---|---|---|---|---|
| Output error after calibration | mV | -0.016 | -0.001 | 0.092 | main, 3 |
| Output error before trim (code 15) | mV | -0.016 | -0.001 | 0.092 | main, 3 |
| Enable to calibrated regulation | us | 53.22 | 54.04 | 56.12 | main, 3 |
| EN to rdy | us | 66.5 | 66.5 | 67.5 | main, 3 |
| Quiescent current, clock running (50 uA load excluded) | uA | 23.07 | 26.38 | 33.86 | main, 3 |
| Quiescent current, clock stopped | uA | 23.05 | 26.35 | 33.82 | main, 3 |
| Phase margin, 50 to 200 uA | deg | 67.97 | 77.89 to 105.5 | 108.7 | stab, 18 |
| Unity-gain frequency, main loop | kHz | 466.5 | 697.9 to 844 | 1226 | stab, 18 |
| DC loop gain | dB | 90.24 | 92.68 to 92.74 | 95.47 | stab, 18 |
| DC PSRR at 200 uA | dB | 71.22 | 75.12 to 85.84 | 86.77 | psrr, 6 |
| PSRR at 100 kHz, 200 uA | dB | 10.65 | 12.98 to 13.07 | 15.66 | psrr, 6 |
| Undershoot, 50 to 100 uA in 1 us | mV | 2.904 | 3.351 to 4.848 | 5.398 | step, 6 |
| Dropout at 200 uA | mV | 122.7 | 127.7 to 173.9 | 188.7 | dropout, 6 |
| Bias start-up | us | 1.76 | 1.782 to 2.998 | 3.937 | startup, 6 |
| Trim step at the input | mV | 1.056 | 1.095 to 1.158 | 1.191 | dac, 6 |
| Trim range at the input, each side | mV | 16.36 | 16.97 to 17.95 | 18.46 | dac, 6 |
| Supply level that starts the search | V | 1.482 | 1.486 to 1.704 | 1.704 | ramp, 21 |
| VREF that the supply detector reports present | V | 0.4198 | 0.4638 to 0.468 | 0.5118 | vref_level, 6 |
| Output error from a stored code | mV | -0.016 | -0.001 | 0.092 | stored, 3 |
| EN to regulation from a stored code | us | 7.216 | 9.036 | 9.92 | stored, 3 |
| EN to rdy from a stored code | us | 20.5 | 21.5 | 21.5 | stored, 3 |
| Trim range at VOUT, codes 0 and 31, each side | mV | 32.72 | 36.05 | 36.9 | stored, 3 |
| Output noise, 10 Hz to 1 MHz, 200 uA | uVrms | 241.1 | 251.7 | 253.8 | noise, 3 |
| Output noise density at 1 kHz | nV/rtHz | 648 | 710.3 | 751.8 | noise, 3 |
| Output noise density at 10 kHz | nV/rtHz | 276.1 | 297 | 312.3 | noise, 3 |

The noise rows are the stretch row `output_noise` of the same run and its spot densities (`noise` bench, no
limit). The error after calibration of the nominal part is its residual at the code found, and the spread of real
parts is the mismatch row below.

The quiescent current in the table is the analog macro's, with the controller co-simulated as RTL, which draws
nothing in ngspice. With the clock stopped only the controller's leakage is left, which the flow's power report
gives for the routed block (`make flow`, leakage column over the Liberty's supply). The leakage of the fast Liberty
at 100 C stands beside ff_hot, and the fast Liberty at -40 C, which leaks more than the slow one, beside ss_cold:

| Corner | Macro, clock stopped | Controller leakage | Liberty | Sum |
|---|---|---|---|---|
| tt | 26.35 uA | 0.0005 uA | tt_025C_1v80 | 26.35 uA |
| ss_cold | 23.05 uA | 0.0010 uA | ff_n40C_1v95 | 23.05 uA |
| ff_hot | 33.82 uA | 1.27 uA | ff_100C_1v95 | 35.09 uA |

The specification bounds the quiescent current at the typical corner. A project row holds the macro's own current
at 35 uA at every corner, and it is met, but with the controller's leakage the sum at ff_hot is 0.09 uA over.

| Parameter | Value | Run and view |
|---|---|---|
| Output error after calibration, 20 mismatch samples at tt | -1.33 to +1.23 mV | `signoff run`, main, extracted |
| Output error before trim (code 15), 20 mismatch samples at tt | -10.33 to +5.88 mV | `signoff run`, main, extracted |
| EN to `rdy` at 0.8 MHz | 84.4 us at most (ss_cold) | `signoff run`, main at fclk = 0.8 MHz, extracted |
| Output error after calibration at 0.8 MHz | -0.016 to +0.092 mV | `signoff run`, main at fclk = 0.8 MHz, extracted |
| Phase margin, worst | 68.0 deg at ff_hot, 50 uA, 105 C | `signoff run`, stab, extracted |
| Output error after a 10 us, 100 us or 1 ms supply ramp, EN tied to VDD | -0.016 to +0.092 mV | `signoff run`, ramp, extracted |
| Output error after a search at the release level, then a step to the corner's supply | -0.016 to +0.092 mV | `signoff run`, ramp_hold, extracted |
| Supply detector current once released | 0.25 to 0.43 uA | `signoff run`, ramp, extracted |
| VOUT 20 us after a 5 us dip to 1.40 V, clock stopped, 50 and 200 uA | 0 mV from its level before the dip, same code and `sat`, `rdy` high | `signoff run`, brownout, extracted |
| Lowest VOUT during that dip | 0.99 V (ff_hot, 50 uA) | `signoff run`, brownout, extracted |
| `sat` after the search, 20 mismatch samples at tt | low in every sample | `signoff run`, main, extracted |
| Output error with 7 mV of either sign at the input | -0.63 to +0.83 mV, `sat` low | `signoff run`, offset, extracted |
| With 25 mV of either sign at the input | code 31 or 0, `sat` and `rdy` high, +12.0 to +16.3 mV or -14.2 to -18.2 mV at VOUT | `signoff run`, offset, extracted |
| Output error from a stored code against the search's | 0 mV at every corner | `signoff run`, stored, extracted |
| VOUT with code 0 / code 31 loaded | 1.2318 to 1.2358 V / 1.1620 to 1.1663 V | `signoff run`, stored, extracted |
| Pass device current, EN low / during the search, VOUT at ground | 0.0049 uA / 0.045 uA at most | `signoff run`, hold, extracted |
| VOUT while disabled, 200 uA load | 27 uV at most | `signoff run`, enable, extracted |
| Miller switch resistance in the loop at 10 MHz | 3.78 kOhm at most (ss_cold, 50 uA, -20 C) | `signoff run`, stab, extracted |
| Line regulation over all 32 codes, 1.62 to 1.98 V | 0.28 mV/V at most (ff_hot) | `signoff run`, model bench, model |
| Load regulation over all 32 codes, 50 to 200 uA | -0.33 mV/mA at most (ff_hot) | `signoff run`, model bench, model |
| Model phase margin against the transistors | 1.5 to 2.0 deg lower | `signoff run`, model bench, model and extracted |
| Controller, routed at 1 MHz (sky130hd) | 229 cells, 2123 um2, no routing violation, setup slack 99.4 ns, hold slack 0.199 ns at the slow and fast Liberty with a 5% derate; 5.16 uW at the typical Liberty while the clock runs, an estimate; leakage 0.0005 uA at the typical Liberty and 1.27 uA at the fast one at 100 C | `signoff run`, flow |

## Error budget

The output error after calibration has these parts. The trim leaves at most half a step at the input, which is
about +-1.2 mV at VOUT. The comparator's own error comes next, and behind the preamplifier it is small against the
step. Mismatch of the amplifier, the DAC and the latch spreads the result over the samples. A code found at one end
of the temperature range and used at the other carries the drift of the offset and of the step.

| Part | Figure at VOUT | Run and view |
|---|---|---|
| Residual of the search, half a step | +-1.2 mV at most (1.06 to 1.19 mV steps at the input) | `signoff run`, dac and trim, extracted |
| Spread after calibration, 20 mismatch samples at tt | -1.33 to +1.23 mV | `signoff run`, main, extracted |
| Code found at -20 C, run at 105 C, 20 samples | -2.89 to +1.55 mV | `signoff run`, drift, extracted |
| Code found at 105 C, run at -20 C, 20 samples | -2.37 to +1.75 mV | `signoff run`, drift, extracted |
| Line regulation, 1.62 to 1.98 V | 0.1 mV at most | `signoff run`, model bench, model |
| Load regulation, 50 to 200 uA | 0.05 mV at most | `signoff run`, model bench, model |

The reference's own error is outside the macro and not in this table. The sum of the worst parts stays well inside
the specification's +-10 mV. The budget holds only while the offset lies inside the trim range, which is what `sat`
low tells you: with `sat` high the search residual is no longer half a step but the part of the offset beyond the
range, twice that at VOUT.

## Curves

![Loop gain](loop_gain.png)

![PSRR](psrr.png)

![Trim transfer](trim_transfer.png)

![Line regulation over the codes, model](model_line.png)

![Load regulation over the codes, model](model_load.png)

The loop gain, PSRR, trim transfer, enable and stored-code curves are written by `make plots` from the run folders of
`signoff run signoff/inulo.toml` (extracted core). The line and load regulation over all 32 codes are from the
Verilog-A model (`make model-sweeps`), whose parameters are fitted to block simulations of the extracted cells at
each corner. At code 15 the model's load regulation agrees with the transistors' within 21% at every corner, and its line
regulation at tt and ff_hot. At ss_cold the model reads the line regulation up to 1.8 times the transistors'
(0.103 against 0.057 mV/V at 200 uA), because its supply terms are fitted as slopes at 1.62 V, so that curve is
pessimistic.

## Layout and area

![The analog core as placed](layout.png)

The analog core is one drawn cell, `inulo_core`, of 227 x 234 um, origin at its lower-left corner. Its LEF abstract
(`make lef`) has every port as a pin on metal. Supplies, VOUT and VREF are on the left edge and the logic pins on the
bottom edge. The pin table is in the README.

| Cell | Area | View |
|---|---|---|
| `inulo_core`, the eight analog leaves placed and wired | 53134 um2 | drawn |
| `ea_stage1` | 1091 um2 | drawn |
| `trim_dac` | 3577 um2 | drawn |
| `ea_stage2` | 4544 um2 | drawn |
| `miller_cap` | 5015 um2 | drawn |
| `bias_ref` | 10602 um2 | drawn |
| `pass_fb` | 5079 um2 | drawn |
| `sa_latch` | 1063 um2 | drawn |
| `supply_ok` | 7652 um2 | drawn |
| `io_inv`, `io_buf` | 13 and 24 um2, 7 and 26 used | drawn |
| controller (`inulo_ctrl`) | 2123 um2 | routed by `make flow` |
| core, logic cells and controller | 0.0560 mm2 | |

The areas are from `signoff run signoff/core.toml` and the flow's report. Every bench that includes the core
simulates the flat extraction of `inulo_core`, top-level wires included. In that extraction FB carries 12.3 fF of
wiring on the divider side and 11.6 fF at the input gates behind the cal switches, V1 carries 29.8 fF and VG
29.0 fF (`tools/net_caps.py` on the netlist of that run), within budgets of 20, 30 and 50 fF.

## What is not checked

- Noise. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figures are
  an estimate from `.noise` on the regulator linearised at its running point, with the clock stopped. The noise of
  the reference is not included.
- The controller's current. The controller runs as RTL in the co-simulation and draws nothing in ngspice. Its
  current at 1 MHz is an estimate from the routed netlist's power report (`make flow`): 5.16 uW at the typical
  Liberty, 1.8 V and 25 C, with 0.1 transitions per cycle on each input but `load` and `code_in`, about 2.9 uA from
  VDD. It flows only while the clock runs. With the clock stopped its leakage is 0.0005 uA at the typical Liberty and
  1.27 uA at the fast Liberty at 100 C, which takes the sum at ff_hot to 35.09 uA (quiescent current above).
- The controller at a reduced supply. Its inputs are judged against the actual supply, but its registers are
  modelled as keeping their state for as long as the bias reference reports ok, however low the supply; the reset
  depths above rest on that.
- The overshoot on the supply's return from a dip, which exceeds 1.35 V at four of the twelve points run (row
  `dip_overshoot`, open).
- The macro's top level. The analog core is drawn and extracted whole, but the controller and its logic cells are
  not yet placed beside it as one cell, so the wires between the controller and the core are not in the figures.
- The clock's upper end. The search and `rdy` at 1.2 MHz were run once outside sign-off, at ss_cold with every
  cell extracted (`signoff sim signoff/inulo.toml main --corner ss_cold --at fclk=1.2meg`): error -0.016 mV, `rdy`
  57.1 us after EN and 8.7 us after VOUT settled. No row holds it.
- The PSRR stretch goal of 25 dB at 100 kHz is missed (10.7 dB at ss_cold).
- A supply dip after a start from a stored code, or after a search that raised `sat`. The `brownout` bench runs the
  search on nominal parts, where `sat` stays low; the other two cases are run only in the controller's testbench.
