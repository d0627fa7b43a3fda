# Design notes

Each entry is a failure met while the circuit was brought up, with its cause and the fix. Figures name the run
that showed them.

## Starved PMOS mirrors in the first stage

The first operating point of the loop (hand deck at tt, bench bias of 1 uA) put V1 at 0.33 V and VPM at 0.30 V, and
the tail gave 2.2 uA instead of 6 uA. pfet_01v8 in this kit has a threshold near 1.0 V at long L (1.05 V at 8/2 um,
2 uA), so the tail, the cascode mirror and their bias diodes ran out of headroom at 1.8 V and left none at 1.62 V.
All PMOS devices of both gain stages are now pfet_01v8_lvt (0.53 V at 8/1 um, 2 uA). The pass device stays
pfet_01v8, as the specification asks, and is sized for its high threshold at ss, -20 C.

## Ideal load current dragged VOUT below ground during calibration

The first whole-macro run at tt ended at code 31 with VOUT 56 mV low. With the pass held off, the bench's ideal
50 uA sink pulled VOUT to -5 V. Cc coupled that onto its inner plate, and the series NMOS of the Miller switch,
gate at 0 V and source far below it, turned on and pulled V1 to 0.13 V at every bit, so every comparison read
"below". A real load cannot pull the rail below ground. The benches that start from a held pass now use a sink
whose current falls to zero at 0 V (`bload` in `main`, `enable` and `ramp`).

## A fixed half unit cannot centre the residual

The DAC first had one unit permanently on the V1 side. A constant current is part of the offset that the search
cancels, so it does not move the residual, which stayed one-sided (0 to -1 LSB). The half unit is switched by
`cal`: it is dumped to ground during the comparisons and joins the bits' folding node (folda) once `cal` falls,
so the running DAC sits half an LSB from where the comparisons left it and the residual is centred. An earlier
form of this fix, with the half unit on the mirror side during the comparisons, put a part with no offset on a
tie at code 16 (see "A part with no offset on a tie between two codes" below).

## Trim step of 1.6 mV

With a 10-unit reference diode the DAC unit was 40 nA, and with the pair's gm1 of about 47 uS per side at tt the
step measured about 1.6 mV at the input. The reference diode is now 15 units (27 nA a unit), written by
`tools/gen_trim_dac.py`. `make bench BENCH=dac` gives the step and span at each temperature.

## A second pass of the main bench could not reuse the controller

Two ways of measuring the untrimmed error in the same sample failed. A deck with `.if` made ngspice select its
HSPICE compatibility mode, under which the kit's model files no longer parse (undefined `rrdl`, `cp1f`). A second
transient after `reset` cannot restart the Icarus co-simulation ("This VVP simulation has already run"). The main
bench now runs one transient. It measures the calibrated output 15 to 25 us after the clock stops, then a bench
switch (`benches/include/code_select.spice`) holds the core's code lines at 15, where the running DAC adds
nothing, from 30 us after the stop, and the untrimmed output is measured 20 to 30 us after that. The sample, its
mismatch and its calibration state are the same.

## DAC bench by DC sweeps took too long

The first `dac` bench swept the FB input over +-40 mV in 0.05 mV steps at two codes. With the bias reference's
start-up in the netlist each point converged slowly, and one run had not finished after 18 minutes. The bench now
closes a nulling loop of its own around the first stage and reads the balancing input from one operating point
per code, in about 3 s a corner.

## Time reversal in the co-simulation of the ramp bench

The first `ramp` bench made its clock with a behavioural source switched by the sign of a sine. Its hard edges
made ngspice reject time steps after Icarus had already advanced, and the run stopped with "time reversal in
Icarus Shim VPI". The clock now passes through two `io_inv` cells on the ramping supply, which gives real edges.

## Probe source inside the bias reference

The V-to-I loop was first opened by a 0 V source inside `bias_ref`, which puts an ideal element into the block. The
loop's two ends are now ports (`vix`, `vifb`) that `inulo_core` joins, and `stab_vi` opens the loop between them.

## Latch decisions at the default tolerance

In co-simulation at the default `reltol` the StrongARM latch decided at random for differences below about 30 mV at
V1. The decks that calibrate (`main`, `enable`, `ramp`) run with `reltol=1e-4`; the latch's own bench needs
`reltol=1e-5`, `vntol=1e-8`, `abstol=1e-14` to resolve 0.2 mV at ff_hot.

## Memory in the latch's SR stage

A NAND SR latch hung straight on the StrongARM outputs loaded the two sides unequally, depending on its state, and
the 0.2 mV test failed after a decision of the other sign. Inverters that are in the same state at every strobe
now isolate a NOR SR latch.

## Start-up kick latched the bias core at -20 C

The start-up kick of `bias_ref` held the core in a latched state at -20 C while the ready comparator's pull-up
stayed on. The comparator's pull-up is switched off during the kick.

## Kit model gap

nfet_01v8 at W = 0.42 um, L = 20 um has no valid ss model in this kit (negative Pclm, and ngspice stops). The
start-up devices of `bias_ref` use W = 0.6 um.

## Calibration during a slow supply ramp

With EN tied to a supply that rises in 100 us, the bias reference reported `ok` before the supply was complete, so
the search ran on a supply still rising and `cal` fell at 99.5 us. The output then settled 5.8 mV high at tt
(`signoff sim signoff/inulo.toml ramp --corner tt`, schematic), against about 1.1 mV after a normal enable. The
controller's reset now also waits for `supply_ok`: a 10 MOhm res_high_po divider whose tap at 0.4 x VDD is compared
with VREF, with a pfet that shorts the top unit once the supply is good (hysteresis of 1/19) and an AND with the bias
reference's `ok`. It releases at 1.50 to 1.53 V on a 100 us ramp and at 1.60 to 1.65 V on a 10 us ramp, and draws
0.17 to 0.32 uA. The error after the ramp is now -1.14 mV at tt and within +-1.16 mV at every corner, both ramps
and both temperatures (`signoff sim signoff/inulo.toml ramp --corner CORNER --at tramp=10u,100u`, drawn cells
extracted).

## Floating switch bodies in the Miller capacitor

`miller_cap` had no rail ports, so the bodies of its series gate were local nets that floated near V1. The series
gate read 2 to 3.4 kOhm that way; with the bodies on the rails, standard-threshold devices would have read 20.9
kOhm at ss, -20 C, 1.62 V with V1 at 0.76 V, and moved the main loop's unity gain at ss_cold, 200 uA from about
460 to 1220 kHz. A layout with tied wells could not have matched that schematic either. The cell now has `vdd` and
`vss` ports, the bodies are on the rails, and the series gate is lvt: two 1/0.15 um NMOS and two 2/0.35 um PMOS
fingers. On the extracted cell at ss_cold it reads 3.9 kOhm with V1 at 0.75 V, with a peak of 6.3 kOhm at V1 0.81
to 0.87 V, and at most 3.7 kOhm at 105 C (a DC sweep of V1 on the cell alone).

In the loop the branch read more: the `stab` bench now prints the real part of Cc's branch impedance at 10 MHz
(`ccsw_kohm`), and with two NMOS fingers it gave 5.9 kOhm at ss_cold, -20 C, 50 uA
(`signoff sim signoff/inulo.toml stab --corner ss_cold`, drawn cells extracted). The NMOS of the series gate is
now four 1 um fingers, and the same runs give at most 3.8 kOhm at ss_cold, 2.1 kOhm at tt and 1.5 kOhm at ff_hot,
with the worst phase margin unchanged (69.1 deg at ff_hot, 50 uA, 105 C). Row `miller_switch_resistance` holds it
at 5 kOhm at every load and both temperatures.

## Whole-macro decks started from an enabled operating point

The decks `main`, `enable` and `ramp` solved their operating point before the controller's reset reached the
core, so VOUT started at 1.2 V with EN low and discharged through the load. At ss_cold the row `held_off_in_cal`
(52 mV) measured that discharge, not the product. These decks now start from the product's disabled state, with
VOUT at 0 V and the pass gate at VDD (`.ic`), so the waveforms and the row describe the product.

## Schematic widths against drawn fingers

The first extracted stability run at ff_hot, 50 uA, 105 C gave 57.7 deg against 63.4 deg on the schematic. The
schematic had the stage-2 mirror as one 4 um device; the layout draws four 1 um fingers, and the kit's models
are binned by width, so the drawn mirror is a different device. That cost 8.7 deg, the folding sinks another
-2.4 deg, and the extracted wire capacitance only about 0.6 deg. The schematics now list each device as the fingers
that are drawn, so schematic and extracted figures agree within a degree or two.

## Stretch phase margin at ff_hot

The 65 deg stretch row was missed by 0.35 deg at ff_hot, 50 uA, 105 C. On the schematic at ff_hot, a longer Rdmp
gave 68.6 deg (l = 13 um), 72.1 deg (14 um) and 78.2 deg (16 um); 9.6 pF of Cc gave 67.3 deg and a 5 uA tail 66.5
deg, both at a cost in area or current. Rdmp is now 8 res_high_po_0p69 segments of 13 um (about 54 kOhm), which
costs neither. Extracted, the worst margin is 69.2 deg at ff_hot, 78.5 deg at tt and 87.3 deg at ss_cold (50 uA,
105 C; `signoff sim signoff/inulo.toml stab --corner CORNER`).

## Magic's p-diffusion to n-tap distance

The first ea_stage1 layout had its n-well taps at the sides only, and Magic reported 108 errors: its SKY130 deck
asks for an n-tap within 15 um of every p-diffusion, a rule that the KLayout deck does not check. Each PMOS row now
has a tap strip along it.

## Metal-1 columns below the minimum area

Short 0.42 um metal-1 columns over single contacts fell below the minimum metal-1 area in both decks. The
contact columns are now drawn at least as long as that area asks.

## pip's klayout package replaced the flow's

Installing the klayout module with pip into the flow's Python replaced the version that the kit's scripts were
installed with. The layout scripts run in `$PYTHON_EXE` as it is, and `.ci/run` installs the pinned module from PyPI
only when `$PYTHON_EXE` is not set or has no klayout module, and then into `python3`, not into the flow's Python.

## A part with no offset on a tie between two codes

On the extracted core at ss_cold the second calibration of the `enable` bench found code 15 where the first had
found 16 (row `recalibration_repeats` 1, VOUT -1.2 mV then +1.1 mV). The DAC's 31 units balance half a code
above code 15, and the half unit that sat on the mirror side during the comparisons put the comparison at code 16
exactly on the balance for a part with no offset. Every corner's nominal part therefore ended half an LSB out
(-0.95 to -1.19 mV at VOUT), and its MSB was a tie: V1 stood 34 mV above VT before the strobe, the latch's
kickback on V1 swung that to -4 to -13 mV during the decision, and the latch's previous state chose the side.
The half unit now joins folda after `cal` and is dumped during the comparisons. The running DAC balances on code
15, a part with no offset ends there with no residual, and its comparisons sit half a code from a tie. The residual
keeps its +-1/2 LSB span, since the running DAC still differs from the comparisons by the same unit. The
untrimmed error of the `main` bench is now read at code 15. After the change the `enable` bench at ss_cold finds
code 15 twice and VOUT 1.2000 V both times (`signoff sim signoff/inulo.toml enable --corner ss_cold`, drawn
cells extracted).

The same seeds in `signoff sim signoff/inulo.toml main --corner tt` (20 samples, drawn cells extracted) show what
the change does to a part with an offset:

| | before | after |
|---|---|---|
| error after trim, nominal part | -1.14 mV (code 16) | -0.001 mV (code 15) |
| error after trim, 20 samples | -1.51 to +1.58 mV | -2.40 to +0.66 mV |
| samples that keep their code | | 12, each 1.1 to 1.3 mV lower |
| samples that take the code below | | 8, each 1.0 to 1.2 mV higher |

Two samples (12 and 16) kept their code from -0.86 and -1.07 mV, where an ideal comparison would have moved them
down. Their comparisons decided about 0.5 mV at the input away from the balance: the latch's offset and kickback,
seen through the 1 us in which V1 moves after the clamp lets go, widen the plan's +-1/2 LSB to about +-1 LSB in
those samples. That sits well inside the specification's +-10 mV, and the spread is the same with the half unit on
either side; a longer release or a preamplifier before the latch would narrow it.

## Latch kickback on V1

In `signoff run signoff/inulo.toml` (drawn cells extracted) the nominal part at ff_hot ended on code 16 with
-1.99 mV at VOUT, where code 15 leaves +0.10 mV, and the schematic run (`-D layout=`) gave the same. The waveforms
of `signoff sim signoff/inulo.toml main --corner ff_hot` showed the cause. Half an LSB at the input moves V1 only
54 mV from VT at ff_hot, because the first stage's gain there is about 100, and when the strobe rose the latch's
input pair kicked V1 down by 124 mV and VPM by only 29 mV, since V1 is a high-impedance node and VPM a
low-impedance one. The latch read -43 mV and kept the MSB. At tt the same kick took 176 mV down to 71 mV, still
the right sign, and the kick also explains the samples that kept their code in the note above.

The latch now has a preamplifier, an NMOS pair with two equal 200 kOhm res_high_po loads that is on only while
`cal` is high, so both latch inputs see the same impedance and the kick is common mode. It adds a gain of about 3
and draws 0.8 to 1.4 uA during calibration and nothing after it. After the change the nominal part ends on code 15
at every corner (+0.095 mV at ff_hot, -0.001 mV at tt, -0.016 mV at ss_cold), the quiescent current at tt is still
27.28 uA, and the 20 samples at tt give -1.36 to +1.69 mV where they gave -1.76 to +1.69 mV
(`signoff sim signoff/inulo.toml main --corner CORNER`, drawn cells extracted). The latch bench still resolves
0.2 mV of either sign at every corner, with 2.2 to 3.9 mV of kick on its 100 kOhm source
(`signoff sim signoff/inulo.toml latch --corner CORNER`).

## Values of one operating point lost at the next

The first `drift` deck kept each temperature's nulling input in a vector, and every later `op` opened a new plot in
which those vectors did not exist, so every run failed. The deck now carries them between operating points as
ngspice variables (`set name = "$&vector"`).

## Zero slack from an internal timer command

The first timing session of the flow bench printed a setup and a hold slack of 0.000 ns at both Liberty corners
(`make flow`). It called `sta::worst_slack_cmd`, an internal command of this OpenROAD build whose arguments are not
the documented ones, and it returned 0 for both without an error. The session now uses `worst_slack -max` and
`worst_slack -min`, which gave 99.844 ns and 0.095 ns on the same routed block. It also prints the worst setup and
hold paths into `build/flow/timing/CORNER.log`, so you can check the figures against a path.

## Hold slack under the repair margin after extraction

With a HOLD_SLACK_MARGIN of 0.1 ns, the routed controller's hold slack at the fast Liberty was 0.095 ns
(`make flow`, HOLD_SLACK_MARGIN = 0.1 in `flow/config.mk`), on the removal check of `code[1]` against the reset
synchroniser's second stage. The flow repairs hold against its own parasitic estimate, and the wires extracted in
the timing session added 5 ps. The margin is now 0.2 ns. The same check then gave 0.199 ns, with 132 logic cells
instead of 127 (`make flow`).

## A DC sweep for dropout that took 13 minutes

The `dropout` bench swept VDD from 1.98 to 1.1 V in 2 mV steps, and at -20 C nearly every point failed to converge
from the one before and fell back on gmin stepping (388 of 440 points at tt), so one run took 13 minutes and the
whole bench 47 core-minutes. The bench now lowers the supply from the corner's level to 1.1 V in 3.5 ms in a transient
run, slow against the loop, and reads VIN where VOUT is 1% below its value at the corner's supply. At tt, 200 uA,
-20 C it gives 173.60 mV against 173.64 mV from the sweep, and 188.58 against 188.62 mV at ss_cold, -20 C, in
about 8 s a run (`signoff sim signoff/inulo.toml dropout --corner CORNER`). A first version started every corner
at 1.98 V, and sign-off refused it because the deck no longer used the corner's supply.

whole bench 47 core-minutes. The bench now lowers the supply at 0.25 V/ms in a transient run, slow against the loop,
and reads VIN where VOUT is 1% low. At tt, 200 uA, -20 C it gives 173.65 mV against 173.64 mV from the sweep, in 8 s
(`signoff sim signoff/inulo.toml dropout --corner tt --at temp=-20`).

## Loads compared as floating-point numbers in the plot script

The first run of `tools/plot_datasheet.py --per-bench` stopped with "no stab run at tt, 50 uA, 105 C", although the
run folder `tt_iload_50u_temp_105` was there. The script read 50u as 50 x 1e-6, which is not the same double as
50e-6, and looked the runs up by that value. It now keys the stability runs by their load in uA, rounded, and
compares the PSRR runs' load with a tolerance.

## Enable lines hidden behind each other

The first enable picture drew `en`, `cal` and `rdy` on one axis. `en` and `cal` both sit at 1.8 V from 10 to 60 us,
so the edge of `en` was hard to find. Each line now has its own panel above VOUT.

## Verilog-A model settled above the supply

The first stability run of the model at tt found its operating point with VOUT at 8.6 V, VG at 11.5 V and V1 on
the supply. Two terms allowed that state. The pass device's length modulation, (1 + lambda VSD), turned negative
once VOUT rose a volt or two above VDD, so the reversed device sourced current into VOUT. Stage 2 had nothing to
stop VG at the rails. The pass device now takes the positive part of VSD for its length modulation, and V1 and VG
each have a soft limit 20 mV outside the rails. The model's operating point now sits at 1.2001 V with V1 and VG
within 2 mV of the transistors' (model bench at ff_hot, 50 uA, its stability deck's operating point).

## Block fits read the wrong part of a sweep

The first fit of the transistors' first stage stopped on a negative folding-node capacitance. Once it ran, the
model bench's block decks, run on the model netlist at tt and 50 uA, gave back parameters that differed from those
the model was built from, which showed three more reading errors.

| Parameter | Error | Cause | Fix |
|---|---|---|---|
| cfold | negative | the cascodes' slow gate bias makes the folding node look inductive below a few MHz | read at 30 MHz |
| ro1 | half | ro1 from V1 to VPM fed the mirror, which doubled V1's conductance | ro1 to VSS, supply current into V1 fitted as its own term |
| cpm | 28% high | the transfer from FB to VPM carries the folding node's pole too | subtract gmm x cfold / gfold |
| cg, cinf | 90% and 30% high | Mpf's gate-drain capacitance loads both VG and VPM in their own runs | subtract it from both |

## Trim currents counted twice

The first model put each side's whole DAC current into the folding nodes, while the first stage's fitted operating
point already held the 16 units a side of the running DAC. VPM stood 21 mV above the transistors' and the mirror
ran off its fitted point. The trim module now gives each side's current about code 15 with the half unit after
`cal`, which balances at zero.

## Pass device fitted over its whole grid

With one EKV fit over the whole grid from 1 uA, the pass device's transconductance at the operating point was 6%
low and its output conductance nearly three times the transistors' (18.3 against 6.5 uS at tt, 50 uA), and the
model's main-loop margin came out 4.0 degrees under the transistors'. Fitting above 10 uA only, since the device
carries at least the 50 uA load and the divider in regulation, brought the margin within 1.4 degrees but left the
output conductance 66% high. The fit now also holds both slopes at the operating point within 5%, and the margins
agree within 2.3 degrees at every corner and load (`make model-sweeps`).

## Supply rejection of the model at ss_cold

The model's DC supply rejection was 2.4 dB better than the transistors' at ss_cold, 50 uA, against 0.3 dB at tt.
The fit split V1's output conductance between the rails by its supply current, and at ss_cold the supply drove
more current into V1 than that conductance could carry, because the bias reference's own supply sensitivity
moves the first stage's currents too. The split was clipped and lost the rest. The first stage now has a supply
current into V1 fitted on its own, and the share of a supply change that VPM does not follow. The difference fell
to 0.19 dB (`signoff sim signoff/inulo.toml model --corner ss_cold --at iload=50u`).

## A minus sign merged two wrdata vectors

ngspice read `wrdata file v(vout) -i(vdd)` as one vector, the difference of the two, so the pass device's grid
had four columns where the fit expected six. Each vector with a sign is now named by `let` before `wrdata`.

## Model fit on the all-schematic run

On `signoff run signoff/inulo.toml -D layout=`, which simulates every cell from its schematic, the model bench exits
at every corner: the second stage's node capacitance at VG comes out 12 to 18 fF while the feed-forward device's
gate-drain capacitance, fitted on its own, comes out larger, so the remainder `cg` is negative (-5 to -15 fF). The
drawn schematics carry no wire estimates any more, and the two fits do not share a frequency band. The fit now
takes a remainder within 10% of its total as zero, which does not cover this case, so it still fails there, as it
must. On the run of record, with the drawn cells extracted, every model row is met. The Schematic column of the
README therefore has no model figures. Fitting the node and the gate-drain capacitance in one band is the next
thing to try.

## A supply dip with the clock stopped reset the controller

Calibrated at tt, 50 uA, with the clock stopped after `rdy`, a 5 us dip of VDD to 1.40 V pulled `supply_ok` low,
whose output fed the controller's asynchronous reset. `cal` rose, the pass was held off, and with no clock to
release the reset VOUT stayed at 0 V. The reset now comes from EN and the bias reference's own `ok` alone, which
stays high through the dip (1.40 V at its lowest at every corner), and `supply_ok` reaches the controller through
a two-stage synchroniser that holds or restarts the search but does nothing once `rdy` is high. A power cycle
takes the bias down, so the registers are reset whatever state they powered up in. The `brownout` bench at every
corner, 50 and 200 uA, ends 0 mV from the level before the dip with the same code
(`signoff sim signoff/inulo.toml brownout --corner CORNER`, schematic of the undrawn cells). The routed
controller's new input first left an unconstrained endpoint in the flow's timing report, which the report reader
refuses; it now has the same bounded delay as EN.

## The latch's preamplifier starved at VPM

The latch bench drove its inputs at 1.0 and 1.35 V, but the inputs sit at VPM, which runs from 0.80 V at ss_cold,
-20 C to 1.46 V at ff_hot, 105 C. There the resistor tail of the preamplifier carried a quarter of its intended
current, and its gain fell to 0.76 (the bench taking VPM from the blocks' operating point). The tail is now a copy
of one first-stage mirror finger, fed from VT and gated by `en`, into a 1:3 NMOS mirror, so it carries the first
stage's current over res_high_po and the gain stays at 4.5 to 5.1 over the corners and temperatures
(`signoff sim signoff/inulo.toml latch --corner CORNER --at temp=-20,105`).

## Release-level bench held the step from the start

The first `ramp_hold` run compared `rdy` and `ok` with half of VDD, which at power-up is a few microvolts, so the
step integrator charged from the first time step and the supply stopped 80 mV off the level the deck meant. Both
comparisons now use a fixed 0.75 V.

## Pass current read during the start from the operating point

The first `hold` run read 0.32 uA while disabled at ff_hot, and with the cells extracted 0.29 uA at tt: not the pass
device, but the nodes that float while EN is low settling from the operating point, whose charge reaches the pin
through Cc (0.70 uA at 1 us, 0.18 uA at 29 us at tt). EN now stays low for 120 us and the disabled window is the
last 20 us before it rises, where the pin reads 0.0094 uA at most (`signoff sim signoff/inulo.toml hold --corner
tt,ss_cold,ff_hot`).

## Metal over Cff at FB

With the kit's usual met4 sheet over its top plate, Cff added 22.8 fF from FB to VOUT in Magic's extraction on top
of the device, and FB carried 26.8 fF in all. The top plate is now reached by one row of via3 under a met4 strip,
and FB carries 6.0 fF (`signoff run signoff/core.toml`, pex of pass_fb). Cff's top plate is on FB, so the bottom
plate's substrate capacitance sits on VOUT.

## Planted Rdac fault lost once the bias reference was drawn

The fault `narrow_rdac` changed the schematic alone. Once bias_ref ran from its extracted layout, the trim range
did not move (16.68 mV at tt with and without the fault). The patch now narrows the drawn segments as well, LVS
still matches, and the model's trim range falls to 7.96 mV.

## No controller in the first offset run

The offset bench builds its own deck around the extracted cells, and its first run included `inulo_logic.spice` as
it is, with `$ROOT` in the co-simulation's path. Only sign-off's own deck runs fill that in, so ngspice could not
open the controller, said so once, and ran on with every controller output at 0: `cal` never rose, VOUT came up at
once and `rdy` never did. The script now reads the project's includes in with `$ROOT` made absolute, as sign-off
does, and fails on "unable to open".

## The co-simulated clock cost most of the ramp's time steps

The six 1 ms ramps of row `ramp_residual` took 15 to 18 minutes each in the last whole run of `bash .ci/run`. The
same deck at tt, -20 C, run with ngspice outside sign-off, wrote 155 500 time points, 90 per microsecond while VDD
was still near 0 V, almost all of them around the clock's edges, although the controller is held in reset there and
its co-simulated model ignores the supply. The ramp, ramp-hold, enable, offset and stored benches now hold the clock while `rdy` is high, as you may in
standby, and the ramp bench also starts its clock only as the supply passes 1.3 V, below every corner's release
level. With the clock started at 1.2 V, held while `rdy` is high, and a 100 ns step limit in place of 20 ns, the
same run wrote 61 200 points and gave the same error (-0.004 mV) and release level (1.493 V). On the `main` deck
the 100 ns limit took a tt run from 17 800 to 11 800 points with every figure the same to the printed digit. The whole
of `bash .ci/run` in a fresh clone then took 26.5 minutes on 8 cores, against 44.8 before, and every extracted figure
that both runs share came out the same.

## Controller inputs read against the nominal supply

The co-simulated controller read each input through a bridge whose threshold was half the corner's nominal supply.
In a supply dip to 0.8 V the bias reference's `ok` stayed at the supply (0.79 V) but read as low, so the benches
reset the controller where the logic, on the same supply, would not. Each input is now divided by the actual supply
ahead of its bridge, whose threshold is half of that, so a logic high stays high through a dip as it does in CMOS
logic on the macro's own rail.

## A gated clock still set the solver's time steps

The ramp, brownout, enable, offset, stored and ramp-hold benches held the clock low while `rdy` was high with a switch
behind a free-running pulse source. ngspice still placed a breakpoint at every edge of that source, so a ramp run at
tt (tramp = 100 us) kept about 100 time points per microsecond after `rdy` against 10 where the clock had stopped:
17 504 accepted points over 210 us, of which 6 077 in the last 60 us with the clock held (the deck run through
`signoff sim` with `wrdata` of every time point). That was why the ramp deck ran about 2.5 times slower per simulated
microsecond than `main`, whose pulse source ends after a counted number of cycles. The clock is now an XSPICE
oscillator gated by `rdy` in the digital domain (`benches/include/clock_request.spice`), so a held clock leaves no
edges: a standalone test of the gate gives 10 points per microsecond once it closes.

## Overshoot when the supply returns from a dip

The brownout bench now prints the highest VOUT from a dip to 98 us after the supply returns, against 1.35 V. Before
any change the extracted macro reached 1.3525 V after a dip to 1.40 V and 1.5455 V after a dip to 1.0 V at tt,
1.3728 and 1.8998 V at ff_hot (`signoff sim signoff/inulo.toml brownout --corner tt,ss_cold,ff_hot --samples 0 --at
iload=50u --at vdip=1.4,1.0`). Two mechanisms add up. In dropout the first stage winds V1 far below VT, so when the
supply comes back stage 2's pull-down keeps the pass gate at ground for the whole 1 us edge and the pass runs at
full drive. And even where the loop still regulates in the dip (1.40 V at tt), VG lags a 0.4 V/us supply edge by
about 60 mV of VSG, which is the regulator's supply rejection near 0.3 to 1 MHz (11 to 13 dB at 100 kHz).

| Attempt | What changed | Figure | Why it fell short |
|---|---|---|---|
| 1 | source-follower clamp from VDD to V1, gate on VT, lvt 1/0.15 um, schematic | 1.0 V dip: 1.500 to 1.384 V at tt, 1.829 to 1.667 V at ff_hot; 1.40 V dip unchanged (1.336 V at tt) | the clamp holds V1 only an lvt threshold (about 0.4 V) below VT, and it does nothing for the line edge |
| 2 | 1 pF MIM straight from VG to VDD beside Rdmp-Cdmp, with the clamp, schematic | inner-loop margin -61 deg at tt, 50 uA, 105 C | the capacitance at VG moves the inner Miller loop's pole down; rejected |
| 3 | the clamp as 4/0.15 um in `miller_cap`, drawn and extracted | 1.0 V dip: 1.366 V at tt, 1.283 V at ss_cold, 1.651 V at ff_hot; 1.40 V dip 1.3525, 1.2947 and 1.3728 V | kept, since it costs no margin (68.3 deg worst) and no current; the line edge and the remaining windup at ff_hot are untouched |

Row `dip_overshoot` stays in signoff/pending with these figures. A pull-down whose current is limited to a few times
its rest value, so that the feed-forward pull-up wins as soon as the first stage turns, is the next step.

## Quiescent current at ff_hot

The specification bounds the quiescent current at the typical corner, where it was 27.2 uA, but at ff_hot, 1.98 V
and 105 C it was 39.4 uA. Two parts made the difference. Each PMOS of the 26 `io_buf` and 7 `io_inv` cells leaked
116 nA per um of width at L = 0.15 um, about 4.6 uA in all, and the first stage's current is PTAT by design, so that
the trim step is a resistor ratio. The I/O cells' PMOS now have L = 0.25 um, which leaks about 13 pA per um and
still drives 3.5 times what 0.35 um would at a 1.0 V dip, and their NMOS stay at 0.15 um, since they leak 0.1 nA
per um. The first stage's bias branches carry half their current: the tail reference and the two cascode-bias
feeds run at 0.5 and 0.25 uA. Halving the feeds alone moved the cascode biases by 130 to 218 mV, because their
diodes are in strong inversion, and put the folding sinks in triode at ss_cold, so the diodes were lengthened to
keep their current density (XMNC as two 0.42/13 um devices in series, past the longest model bin as one). XMPB is
0.51 um rather than 0.5 um, which keeps the tail within about 1% of 6 uA at the three corners. The current at
ff_hot is now 33.7 uA (`signoff sim signoff/inulo.toml main --corner tt,ss_cold,ff_hot --samples 0`), and a project
row holds it at 35 uA at every corner.

## A missing reference released the search

The supply detector compares 8/20 of VDD with VREF, with a tail biased from VREF, so its release level is 2.5 x VREF.
With VREF held at 0 V on a 10 us ramp with EN tied high it released at about 1.4 V, the search ran, and `rdy` rose
with VOUT at 0 V (`ramp` bench at tt with `--at vref_final=0`, before the change: `ramp_rdy` 1, VOUT -1.2 V from
its target). A second comparator in `supply_ok` now compares VREF with the divider's node at 5/20 of VDD (5/19 once
the detector has released), with a tail copied from the first stage's bias line ib1, 0.07 to 0.14 uA, and its
output joins `good` and `bias_ok` in a three-input NAND. The same run now ends with `rdy` low and no current out of
VOUT. The next tap up, 6/19 of 1.98 V, is 0.625 V, above VREF, so the check can only tell a present reference from a
missing or far-low one: the datasheet asks for VREF within 1% when the search starts.

## The latch's tail copy at its real drain voltage

The fourth review read XMAB, the copy of a stage-1 mirror finger that sets the latch preamplifier's tail, as
carrying more than a finger because its drain sits near VDD while the fingers sit at 0.1 to 0.2 V. At the search's
operating point the fingers sit at 0.41 to 0.52 V and XMAB carries 3 to 7% more than one, moving 1 to 4% from 1.62
to 1.98 V, and the preamplifier's gain is 4.5 to 5.3 against the 3 it needs (scratch copy of the latch deck at each
corner and both temperature ends, schematic). An l = 4 um copy halves the supply term but gives only 0.84 to 0.94
of a finger. The size stays and the comments now give the measured currents.

Three more changes inside the second stage were run on the schematic (a scratch copy of every cell through `signoff
sim ... --schematic` at the three corners; the schematic reads 8 to 80 mV below the extracted cells here):

| Attempt | What changed | Figure | Why it fell short |
|---|---|---|---|
| 4 | four w=1 l=2 lvt fingers from VDD in series with Mp7, gate on VPM, limiting it to about twice its rest current | ff_hot, 1.0 V: VOUT never starts; margin 45.5 / -73.7 deg | with FB far below VREF the diode side of the mirror carries nothing, VPM goes to VDD and the limit turns Mp7 off; the limit also costs 0.9 uA and 5.6 dB of DC PSRR |
| 5 | 2 pF from VPM to ground, so that Mpf's VSG grows on a supply rise | 1.40 V dip 37 to 41 mV lower; ff_hot 1.0 V 1.503 V | inner-loop margin -71 deg at 50 uA |
| 6 | 4 pF from V1 to VDD | 1.0 V dip 1.460 V at tt, 1.703 V at ff_hot | worse |

At ff_hot the peak is reached before the supply's edge ends, set by how far V1 sits below VT during the edge. A
tighter V1 clamp, or a pull-down limit biased from a line that stays up in dropout (the first stage's tail bias,
through a new port), are the untried steps.

## The detector's output at a supply under 1 V

With VREF lagging a 10 us ramp at ff_hot, the ramp deck read the search's release at VDD 0.96 V and VREF 0.4 mV: the
supply detector's `ok` rose for a moment while its comparators were not yet biased, and fell again as the supply
rose. The clock had not started, so the controller never saw it, and the search ran later at VREF 0.51 V. The deck
now reads the release at the last rise of `ok`; the runs with VREF present gave the same figures either way
(`signoff sim signoff/inulo.toml ramp`, every corner).

## A testbench wait on a clock that its own edge stops

The first version of the testbench's clock-request case waited for `rdy` with `@(posedge clk)` in a loop. `rdy` rises
on a clock edge and stops the clock, so the loop read `rdy` before the edge's update, waited for a next edge that
never came, and the run hung. Each edge is now read 1 ns after it, and the loop is bounded by a cycle count.

## Stability probes inside the flat core

Once `inulo_core` is drawn, signoff extracts it as one flat subcircuit, so the `stab` bench can no longer put its
probes between the leaf cells. It now flattens the core (`benches/corenet.py`, which gives the schematic the
extraction's names) and opens it at the first stage's eight FB-side input gates and at the six series switches of
Cc. The cal switches from FB to the gates stay in the main loop, now on the divider's side of the probe.

The first runs read `ccsw_kohm` 2.19 kOhm at tt, 50 uA, -20 C against 2.06 kOhm with the probes at the leaves' ports.
The extracted 3.1 fF between Cc's plate and V1 stayed on the amplifier's side and carried the probe's injection into
the plate. That coupling now moves with the switches. At tt (`signoff sim ... stab --corner tt`, 50 to 200 uA, -20
and 105 C):

| Figure | Leaves extracted, probes at ports | Leaves extracted, probes in the core | Schematic, at ports | Schematic, in the core |
|---|---|---|---|---|
| `pm_deg` | 78.549 to 106.69 deg | 78.566 to 106.66 deg | 78.546 to 109.35 deg | 78.546 to 109.33 deg |
| `pm_main_deg` | 78.549 to 118.38 deg | 78.566 to 118.41 deg | 78.546 to 118.83 deg | 78.546 to 118.83 deg |
| `ugf_khz` | 696.05 to 840.95 | 696.32 to 841.40 | 720.72 to 878.63 | 720.72 to 878.62 |
| `ccsw_kohm` | 1.744 to 2.115 | 1.786 to 2.093 | 1.916 to 2.064 | 1.927 to 2.050 |

The margins agree within 0.03 deg. The switch resistance moves by -1 to +3% with the leaves extracted, because V1's
own wiring capacitance to the rails is no longer counted in Cc's branch. At ss_cold the worst is 3.79 kOhm against
3.82 kOhm before, and at ff_hot the worst margin is 68.75 deg against 68.73 deg.

## V1 wiring in the placed core

The budget for V1 is 30 fF of wiring in the flat extraction of the core, top-level wires included. The figures below
are `tools/net_caps.py` on `build/signoff/core/netlists/inulo_core.spice` after `signoff run signoff/core.toml
--only drc,lvs,pex`, each layout DRC and LVS clean. The first four missed the budget.

| Layout | V1 | Why it fell short |
|---|---|---|
| V1 and VPM side by side at 0.8 um pitch from the first stage to the latch and up beside the second stage | 40.4 fF | 17.3 fF of coupling between V1 and VPM, and a branch of 42 um down to the latch's inputs at its bottom edge |
| latch turned round so its inputs face the runs above it, V1 and VPM 2.8 um apart over the latch and 4.3 um beside the second stage | 33.5 fF | the latch's cal line ran on metal 4 beside V1 for 25 um (3.0 fF) |
| cal to the latch brought down from the row above the bottom cells on metal 3, crossing V1 at right angles; the latch's VDD taken down to the bottom strap rather than along V1 | 31.8 fF | 8.6 fF to the substrate over the 154 um run, the shortest Manhattan route from the first stage's pins to the Miller capacitor's, and 8.4 fF to VPM, half of it inside the leaves |
| VPM moved 5.2 um from V1 beside the second stage, a VSS line between them | 31.5 fF | the substrate share stays with the length |
| first stage raised 8 um in the bottom row, so its pins sit 8 um nearer the runs; the folding nodes taken out under it instead of over it | 30.4 fF | 0.4 fF over |
| VOUT's metal 4 riser narrowed to 0.8 um, 2.95 um from V1; V1's run over the latch lowered 0.5 um, away from the latch's VDD rail | 30.1 fF | 0.1 fF over |
| VPM's run over the latch moved down to 4.6 um from V1's | 29.8 fF | met |

The run's length is set by the floorplan: the first stage sits in the bottom row and the Miller capacitor's pins are
about 80 um above its pins. The last layout meets the budget with 0.2 fF to spare, so a floorplan with the first
stage and the latch in the row beside the second stage is the way to more margin, at the cost of a longer FB.

## The supply detector's release level in the ramp deck

The ramp deck measured the supply detector's inner `good` node through `v(xdut.xcore.xsupply.good)`. With the core
listed with its layout the benches simulate its flat extraction, where that node is `xsupply_good` and the
hierarchical name does not exist, so the measure failed. The figure (`supply_ok_release_v`) was printed only, with
no row on it, so it was dropped; the search's release level (`search_release_v`, read at the core's `ok` pin) stays.

## A planted fault that reshaped a leaf under the placed core

The planted fault that leaves out Rdmp and Cdmp redraws `ea_stage2` without its capacitor, so its outline shrinks.
The core first placed each leaf by the lower-left corner of its outline, so the faulty `ea_stage2` moved under the
core's wires: V1 and VPM landed on its VSS rail, and the stability bench found no V1 in the extraction. Its VG and
VDD wires also landed on the resistor's end and on the capacitor's plate, which the fault removes. The leaves are
now placed by their origins, VG is taken from the strap beside the device row, and VDD from the device row's own
rail, so the faulty core is wired as the real one is, less the damping.

Under a layout fault signoff names only the nets labelled in the core's top cell, so `xs1_fbg`, `xs1_tail`,
`xcc_ni` and `v1` are unnamed there. `benches/corenet.py` then finds them from the devices: the tail shared by the
sixteen w=5 l=1 input fingers, the fingers whose gates are not on `vref`, the plate that Cc's four units share with
`vout`, and the lvt switches between that plate and V1. With both changes the fault's phase margin reads -33.2 deg
at tt, 200 uA, 105 C (`signoff run signoff/inulo.toml --only faults`), where the design reads 68.0 deg or more.

## First checks of the placed core

The first drawing of the core failed two of signoff's checks; both were mended before any bench ran on it.

| Check | Cause | Fix |
|---|---|---|
| DRC, capm.2b_a and capm.11 | VREF and IB1 rose to the supply detector on metal 3 in the 2.6 um gap beside `ea_stage2`, within 1.2 um of Cdmp's bottom plate | both rise on metal 2 there, and IB1 crosses VREF on metal 1 |
| LEF, pins | labels on FB, V1, VPM and VG at the top level, meant only to name the nets, became pins that the schematic has no port for | the labels were removed; the extraction takes those names from the schematic |
