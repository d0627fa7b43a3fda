Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the specification and the plan.
They worked concrete cases by hand and with small node models, and reported only faults they could show.
A second reading of the plan added cases C1 to C3. Each finding below is fixed in the design, and each row
names the bench, row or test that now covers it. Rows are rows of ``signoff/inulo.toml`` and its locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 50 to 200 uA into 300 pF, Cc shorts V1 to VOUT at high frequency, so V1, VG and VOUT form a loop of
       two integrators that rings near 5 MHz with a right-half-plane pair. A probe read only at the first
       0 dB crossing misses it.
     - blocks phase margin
     - Rdmp (47 kOhm res_high_po) and Cdmp (6 pF MIM) in series from VG to VDD in ``ea_stage2``.
     - ``stab`` bench: ``pm_deg`` is the worst of every 0 dB crossing of the main loop and of the inner loop
       (probe in series with Cc); row ``phase_margin``. Planted fault ``no_damping`` removes the network and
       the row fails at every load (margins go negative). Model test: the undamped model reports its
       right-half-plane pair.
   * - R2
     - At ss, -20 C and 200 uA the pass device sized at ss, 105 C drops out at 370 to 440 mV.
     - blocks dropout
     - Pass of 8 x 5/0.5 um pfet_01v8, sized for 200 uA at 0.25 V with VG at 0.1 V at ss, -20 C.
     - ``dropout`` bench at both temperatures of every corner; row ``dropout``.
   * - R3
     - With a PTAT bias the trim step is 0.84 mV cold and 1.26 mV hot, so the range falls short cold and a code
       found hot is wrong cold.
     - blocks error
     - DAC units from VREF/Rdac, Rdac made of the same res_high_po segments as the bias resistor, and the input
       pair of the same lvt type as the beta multiplier, so the step is a resistor ratio.
     - ``dac`` bench at -20 and 105 C (``dac_step_mv``, ``dac_span_mv``); row ``trim_span``. The
       calibrate-hot, run-cold case is the ``drift`` bench (R12).
   * - R4
     - A search around a zero between codes always stops on one side, and V1 starts each bit from a rail.
     - costs 1 to 1.5 mV
     - One unit (half an LSB) that joins the bits' folding node after ``cal`` and is dumped during the
       comparisons; V1 is clamped to VT while each bit is set and released one cycle before the strobe.
     - ``main`` bench prints the code and the trimmed error at every corner and in 20 mismatch samples; rows
       ``vout_error`` and ``vout_error_mismatch``.
   * - R5
     - At ss, -20 C the bias starts in 18 to 20 us, past a 16-cycle wait, so the MSB is decided half-biased.
     - blocks error at ss_cold
     - 32-cycle bias wait; the controller's reset also waits for the bias reference's ``ok``.
     - ``startup`` bench at both temperatures of every corner (row ``bias_startup``); ``main`` at ss_cold.
   * - R6
     - EN falls at 200 uA with Cc connected; V1 is dragged low, the ungated pull-down fights the hold switch
       and the pass turns back on.
     - mode fault
     - Reset state ``cal`` = 1 (Cc open, pass held); the stage-2 pull-down is gated by hold.
     - ``enable`` bench: EN high, low, high at 200 uA; rows ``off_when_disabled`` and
       ``recalibration_repeats``.
   * - R7
     - Between EN and ``cal`` the loop ran on a half-started bias and powered up twice.
     - sequence hazard
     - Same as R6: pass held and Cc open from EN until the search ends.
     - ``main`` bench, ``vout_cal_max_v``; row ``held_off_in_cal``.
   * - R8
     - Cc's inner plate floats in cal and follows VOUT; when it reconnects, VOUT overshoots about 0.4 V.
     - costs margin
     - The inner plate is held at VT during cal, so VOUT soft-starts at the first stage's current over Cc.
     - ``main`` bench prints ``vout_peak_v``, the peak after ``cal`` falls.
   * - R9
     - The divider's 100 kOhm and the input pair's gate capacitance make a pole at 1 to 5 MHz.
     - costs margin
     - Cff (0.5 pF MIM) across R1; the model carries the FB node.
     - ``stab`` bench; row ``phase_margin``. The ``model`` bench fits Cff and the FB node's capacitance in
       ``pass_fb`` and holds the model's margins to the transistors' in row ``model_pm_match``.
   * - C1
     - ``rdy`` rose in the cycle ``cal`` fell, while VOUT was still at 0 V, so a user would release the
       wake-up domain on an unpowered rail.
     - sequence hazard
     - ``rdy`` rises a counted number of cycles after ``cal`` falls: 40 at first, 16 since R16.
     - ``main`` bench, ``rdy_margin_us`` (time from VOUT settling within 10 mV to ``rdy``); row
       ``rdy_after_regulation``. Controller testbench checks the count.
   * - C2
     - With EN tied to VDD the controller never saw a reset during a supply ramp and could wake with
       ``cal`` = 0 and any code.
     - mode fault
     - The controller is held in reset until EN is high and the bias reference's ``ok`` is high, with a
       synchronised release.
     - ``ramp`` bench: VDD from 0 V in 100 us with EN tied to it; row ``ramp_calibrated``. Controller
       testbench drops ``bias_ok`` in mid-search.
   * - C3
     - The V-to-I loop in ``bias_ref`` that sets every DAC unit had no stability check.
     - hidden margin
     - The loop's two ends are ports of ``bias_ref`` (joined by the parent), so a bench can open it.
     - ``stab_vi`` bench with the DAC mirror as load; row ``vi_loop_margin`` at both temperatures of every
       corner.

Changes after the review
------------------------

Two changes to the plan were reviewed in the same way, by the cases below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Change
     - Case worked
     - Covered by
   * - VT is the first stage's mirror line VPM, with no replica branch in ``ea_stage2``.
     - Stage 2 copies the mirror's diode side (Mpf = 2 units, Mp7 = half a unit into a 1:4 mirror), so it balances
       with V1 at VPM. The mirror's drain-voltage error moves that balance by a few mV at V1, which is a few uV at
       the input after the first stage's gain. The clamp then ties V1 to a low-impedance node, and the Miller
       capacitor's inner plate waits at the voltage V1 will take, so nothing jumps at hand-over.
     - ``main`` bench at every corner and in 20 mismatch samples (rows ``vout_error`` and
       ``vout_error_mismatch``); ``vout_peak_v`` for the hand-over.
   * - The half-LSB unit is switched by ``cal`` instead of being fixed.
     - A fixed unit is part of the offset that the search cancels, so the residual stays one-sided. Dumped during
       the comparisons and on the bits' folding node afterwards, it shifts the running DAC by half an LSB against
       the comparisons, which centres the residual. It also moves the running DAC's balance from between codes 15
       and 16 onto code 15, so a part with no offset ends with no residual, and its comparisons sit half a code
       from a tie (second round, S1).
     - ``main`` bench, trimmed error at every corner and in 20 samples.

Second round
------------

The landed schematic macro and the plan for the drawn core were reviewed in a second round (R10 to R13 and D1
to D3). The drawing and extraction of the core added findings of its own (L1 to L3, S1 and S2). Figures are from ``signoff run signoff/inulo.toml``, which runs every bench
on the four drawn cells extracted, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - ``miller_cap`` had no ``vdd`` or ``vss`` port, so its switches' bodies were local nets near V1. Tied to the
       rails, the series gate read 20.9 kOhm at ss, -20 C, 1.62 V with V1 at 0.76 V, and the main loop's unity
       gain at ss_cold, 200 uA moved from about 460 to 1220 kHz. A layout with tied wells could not match the
       schematic.
     - wrong loop, unbuildable layout
     - ``vdd`` and ``vss`` ports, bodies on the rails, every instance updated; the series gate is lvt, four
       1/0.15 um NMOS and two 2/0.35 um PMOS fingers.
     - ``stab`` bench prints ``ccsw_kohm``, the real part of Cc's branch at 10 MHz in the loop; project row
       ``miller_switch_resistance`` (5 kOhm) at 50, 100 and 200 uA and both temperatures: worst 3.80 kOhm at ss_cold, -20 C, 50 uA. LVS
       of ``miller_cap`` in ``signoff run signoff/core.toml``.
   * - D1
     - With EN tied to VDD and a 100 us supply ramp, ``ok`` came before the supply was complete, the search ran on
       a rising supply, and VOUT ended 5.8 mV high at tt.
     - costs 4.7 mV of error
     - ``supply_ok``: a level detector that holds the controller's reset until VDD is above about 1.5 V, joined
       with the bias reference's ``ok``; it draws 0.17 to 0.32 uA once released.
     - ``ramp`` bench at every corner and both temperatures, with 100 us and 10 us ramps; rows
       ``ramp_calibrated`` and ``ramp_residual`` (project row, +-2.5 mV): -0.016 to +0.095 mV, each corner's
       figure after an enable.
   * - D3
     - The whole-macro decks solved their operating point before the controller's reset reached the core, so VOUT
       started at 1.2 V with EN low; ``held_off_in_cal`` (52 mV at ss_cold) measured the bench's discharge.
     - false figure
     - ``main``, ``enable`` and ``ramp`` start from the disabled state (``.ic``: VOUT at 0 V, the pass gate at
       VDD).
     - ``main`` bench, ``vout_cal_max_v``; row ``held_off_in_cal``: at most 2.2 mV (tt).
   * - D2
     - The 1 MHz clock ran on after ``rdy``, so the clock buffer and the controller's registers switched in standby,
       and the controller's own current was in no figure.
     - standby current
     - The controller holds its code with no clock. The ``main`` bench stops the clock at 111 us, about 10 us after
       ``rdy``, and reads the error and the current with the clock running and stopped.
     - ``main`` bench: ``vout_err_mv`` with the clock stopped (rows ``vout_error`` and ``vout_error_mismatch``),
       ``vout_clocked_mv`` before it stops (project row ``vout_error_clocked``), ``iq_ua`` and ``iq_stopped_ua``
       (27.28 and 27.26 uA at tt). The ``flow`` bench estimates the controller's own power at 1 MHz from the routed
       netlist (1.69 uW), which the datasheet adds to the current.
   * - R12
     - A code found hot and run cold (or the reverse) carries the trim step's and the offset's drift, which the
       model cannot show because blocks carry no mismatch.
     - costs error
     - None needed: the step is a resistor ratio (R3). The drift is carried in the datasheet's error budget.
     - ``drift`` bench: each sample's offset and step at -20 and 105 C from the nulling bench in one run, the code
       found at one end applied at the other; project rows ``trim_drift`` and ``trim_drift_reverse`` (+-10 mV, 20
       samples): -1.87 to +2.10 mV and -1.54 to +1.50 mV at tt.
   * - R11
     - The transistors' ``pm_deg`` is the lower of two probes (at FB and in series with Cc), and the binding loop
       changes with load. A single model module with FB, Cc and the load inside has nowhere for those probes.
     - locked row unmeetable
     - Modules with the cells' own ports (``model/*.va``), run by the ``stab`` loops with the probes at the leaf
       cells' ports (``stab_leaves.sp``) and the same crossing reader; parameters from port-level AC and DC runs
       of each block at the corner.
     - ``model`` bench: main and inner margins of model and transistors at 50 and 200 uA, every corner; row
       ``model_pm_match``: the model reads 1.6 to 2.3 deg below the transistors.
   * - R13
     - Nothing held the model's DC behaviour, so its 32-code line and load sweeps could show no movement.
     - misleading curves
     - The model bench prints the model's DC loop gain, DC PSRR and trim step beside the ``stab``, ``psrr`` and
       ``dac`` decks run on the transistors at the same corner and load, and each curve says which view it is.
     - project rows ``model_loop_gain`` and ``model_psrr`` (3 dB) and ``model_trim_step`` (5%): at most 0.03 dB, 0.19 dB and 2.4%.
   * - Stretch
     - The 65 deg stretch phase margin was missed by 0.35 deg at ff_hot, 50 uA, 105 C on the schematic.
     - stretch row
     - Rdmp is 8 res_high_po_0p69 segments of 13 um (about 54 kOhm) instead of 47 kOhm; no current or area added.
     - ``stab`` bench; rows ``phase_margin`` and its stretch: worst 69.1 deg at ff_hot, 50 uA, 105 C (68.5 deg on the schematic).
   * - L1
     - The first extracted ``stab`` run gave 57.7 deg against 63.4 deg on the schematic at ff_hot, 50 uA, 105 C:
       the schematic's single wide devices and the drawn fingers fall in different bins of the kit's models
       (8.7 deg from the stage-2 mirror alone).
     - false figure
     - The schematics list each device as the fingers that are drawn.
     - ``stab`` on the schematic (``-D layout=``) and on the extracted core: worst 68.5 and 69.1 deg.
   * - L2
     - Magic's SKY130 deck asks for an n-tap within 15 um of every p-diffusion, which the KLayout deck does not
       check; the first ``ea_stage1`` had 108 errors.
     - layout rule
     - A tap strip along each PMOS row.
     - Magic DRC in ``signoff run signoff/core.toml``: zero errors in all four cells.
   * - L3
     - A planted layout slip, Cc's plates turned round (bottom plate on VOUT), keeps the DRC clean.
     - layout fault
     - None needed in the product: LVS catches it.
     - Planted fault ``cc_plates_turned`` (a patch of the layout script) in ``signoff/core.toml``.
   * - S1
     - The DAC balanced half a code above code 15, and the half unit during the comparisons put code 16 exactly on
       that balance for a part with no offset, so its MSB was a tie: at ss_cold on the extracted core the second
       calibration found 15 where the first found 16.
     - costs 1.2 mV, repeatability
     - The half unit is dumped during the comparisons and joins the bits' folding node after ``cal``; the running
       DAC balances on code 15.
     - ``enable`` bench, row ``recalibration_repeats`` (0 at every corner); ``main`` bench, nominal error
       -0.001 mV at tt and -0.016 mV at ss_cold, both at code 15.
   * - S2
     - At ff_hot the first stage's gain is about 100, so half an LSB moves V1 only 54 mV from VT. The latch's
       kickback moved the high-impedance V1 by 124 mV and the low-impedance VT by 29 mV, and the nominal part ended
       one code high (-1.99 mV where code 15 leaves +0.10 mV).
     - costs 2 mV
     - A preamplifier with equal resistive loads in ``sa_latch``, on only while ``cal`` is high, so the kick is
       common mode.
     - ``main`` bench, nominal error at every corner (row ``vout_error``); ``latch`` bench, row
       ``latch_decides``.

Third round
-----------

The drawn core, the model and the controller as built were reviewed in a third round (R14 to R18). Drawing the
remaining cells added findings of their own (L4 to L6). Rows are rows of ``signoff/inulo.toml`` unless the row says
otherwise, and every bench there runs on the drawn cells extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Calibrated at tt, 50 uA, clock stopped after ``rdy``; a 5 us dip of VDD to 1.40 V drops ``supply_ok``, whose
       output reset the controller asynchronously, and with no clock to release the reset VOUT falls to 0 V and
       stays there. An EN toggle with the clock stopped does the same.
     - the rail dies
     - The controller is reset by EN and the bias reference's ``ok`` alone, which stay high through such a dip.
       ``supply_ok`` reaches it through a two-stage synchroniser and holds or restarts the search, but does
       nothing once ``rdy`` is high. A power cycle takes the bias down and resets every register. The datasheet
       says that the clock must run whenever EN rises.
     - ``brownout`` bench at every corner, 50 and 200 uA: rows ``brownout_recovery``, ``brownout_code`` and
       ``brownout_rdy``, and ``brownout_sat`` once ``sat`` was added. The ``ramp`` bench still calibrates from
       0 V. The controller's testbench covers a dip after ``rdy`` with the clock stopped, after a search that
       ended at 9 and one that ended at 31 with ``sat`` high, and after a start from a stored code; a low supply
       during the search and before ``rdy`` with a stored code; and a power-up with the registers loaded with a
       calibrated state while the bias is down.
   * - R15
     - With EN tied to VDD and a supply ramp of 1 to 10 ms the search runs below 1.62 V on a supply still
       rising, which no row covered, and the datasheet said the search never runs on a rising supply.
     - untested case, false claim
     - The sequence stands. The datasheet says that on a slow ramp the search runs just above the release level.
     - Row ``ramp_residual`` at tramp 10 us, 100 us and 1 ms, both temperatures; ``ramp_hold`` bench, which ramps
       the supply until the search is released, holds it there through the search and then steps it to the
       corner's level (row ``search_at_release_level``, +-2.5 mV), for ramps of 10 ms and longer.
   * - R16
     - ``rdy`` came 91.5 us after EN at ss_cold, 8.5% inside 100 us, and 35 of its 40 settle cycles were never
       needed.
     - thin margin
     - ``rdy`` rises 16 cycles after ``cal`` falls. The datasheet gives a clock range of 0.8 to 1.2 MHz.
     - ``main`` prints ``t_rdy_us``: rows ``rdy_time`` at every corner, and ``rdy_time_slow_clock`` and
       ``vout_error_slow_clock`` at 0.8 MHz; row ``rdy_after_regulation`` still holds.
   * - R17
     - The load ``iload*tanh(V/20 mV)`` absorbs a leaking pass device, so the VOUT rows while disabled and in
       ``cal`` could not see a partial turn-on.
     - a check that can hardly fail
     - The pass device's own current is judged: the ``hold`` bench holds VOUT at ground through an ammeter, so
       the divider and Cff carry nothing and the pin current is the pass device's.
     - Rows ``pass_off_disabled`` and ``pass_off_in_cal``, at most 1 uA at every corner.
   * - R18
     - The latch bench drove its inputs at 1.0 and 1.35 V, but they sit at VPM (0.80 V at ss_cold, -20 C), where
       the preamplifier's resistor tail carried a quarter of its current and its gain was below 1.
     - latch tested off its operating point
     - The preamplifier's tail copies one first-stage mirror finger from VT into a 1:3 mirror, so its gain is
       4.5 to 5.1 over the corners and temperatures.
     - ``latch`` bench, which takes VPM from the operating point of the blocks that set it, held in ``cal``;
       row ``latch_decides`` at both temperatures of every corner.
   * - L4
     - The first drawing of ``sa_latch`` passed DRC and LVS but its extracted latch missed 0.2 mV at every corner:
       the outputs crossed the axis in different metals and the clock coupled 0.37 fF into one side against
       0.26 fF into the other.
     - false decision
     - One half of the balance-setting part is drawn once and placed again mirrored, the clock runs on the axis,
       and each output crosses on its own shielded track, the two tracks mirror images of each other.
     - Row ``latch_decides`` on the extracted latch.
   * - L5
     - Cff's met4 sheet over its top plate added 22.8 fF from FB to VOUT in extraction, and FB carried 26.8 fF
       against its 20 fF budget.
     - budget
     - The top plate is reached by one strip of via3; Cff's top plate is on FB and its bottom plate's substrate
       capacitance on VOUT.
     - pex of ``pass_fb`` in ``signoff run signoff/core.toml``; the README gives the figure.
   * - L6
     - A planted slip on the divider, FB tapped between the third and fourth units, keeps DRC clean and moves VOUT
       to twice its value.
     - layout fault
     - None needed in the product: LVS catches it.
     - Planted fault ``fb_tap_moved`` in ``signoff/core.toml``.

Test and restart modes
----------------------

The macro's pins were read against what an integrator of an always-on regulator and a production test need
(R19 to R21). The offset bench showed the first on the drawn macro.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - With 25 mV of offset at the input, past the 16 mV trim range, the search ends cleanly at code 0 or 31 and
       leaves 12.2 to 18.5 mV at VOUT over the corners, and nothing tells the chip.
     - silent error
     - ``sat`` rises with ``rdy`` when the search ended at code 0 or 31 with every decision the same way. The
       datasheet's error budget holds only with ``sat`` low.
     - ``offset`` bench, a source in series with the FB-side input gates of the extracted first stage at tt and
       both extreme corners: rows ``offset_small_error`` and ``offset_small_sat`` at +-7 mV, ``offset_large_code``,
       ``offset_large_sat`` and ``offset_large_rdy`` at +-25 mV. Row ``sat_after_search`` on the 20 mismatch
       samples of ``main``. The controller's testbench checks ``sat`` at both ends, at codes 1 and 30, and over
       all 32 codes; planted fault ``sat_last_decision``.
   * - R20
     - A production test cannot read the code that the search found, so neither the untrimmed offset of a part
       nor the trim on silicon can be measured.
     - untestable
     - ``code0`` to ``code4`` drive the trim code in use through ``io_buf`` cells, valid while ``rdy`` is high;
       ``load`` with any ``code_in`` sets a code for test.
     - ``main``, ``brownout``, ``enable`` and ``offset`` read the code from these pins. The ``stored`` bench
       loads codes 0 and 31: row ``trim_span_output``, at least 32 mV each side at VOUT.
   * - R21
     - Every enable pays the whole search, 53 to 56 us to regulation, even when the code is known.
     - slow restart
     - With ``load`` high as the controller leaves reset, it applies ``code_in`` and hands over on the next edge.
     - ``stored`` bench at every corner, from the code that the search found at the same corner: rows
       ``stored_code_error``, ``stored_code_match`` (within 0.5 mV of the search's error),
       ``stored_code_regulation_time`` (30 us) and ``stored_code_rdy_after_regulation``. The controller's testbench
       loads seven codes and all 32, and changes ``load`` and ``code_in`` during a search and after ``rdy``.

Fourth round: the contract with the chip around the macro
----------------------------------------------------------

The macro was read from the chip around it: its supply, its reference and its clock (R22 to R26). Each case was
run on the landed decks before the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - Calibrated at tt, 50 uA, clock stopped after ``rdy``: a 5 us dip to 1.2 or 1.0 V rides through, but a dip to
       0.8, 0.5 or 0 V raises ``cal`` and leaves VOUT at 0 V with ``rdy`` low for good. Below about 0.5 V the bias
       reference's ``ok`` collapses, a true reset that needs clock edges; at 0.8 V the co-simulated controller read
       ``ok`` against half the nominal supply and reset where the logic would not.
     - the always-on rail dies
     - ``rdy`` low requests the clock: the clock must run whenever ``rdy`` is low and may stop while it is high. The
       controller's input bridges judge each level against the actual supply. The datasheet gives the dip depth at
       which the controller resets at each corner.
     - ``brownout`` bench with the clock run by ``rdy``, dips to 1.40, 1.0, 0.5 and 0 V at every corner: rows
       ``dip_recovery``, ``dip_rdy`` and ``dip_code`` (98 us after the supply returns). The 1.40 V rows with the
       clock stopped stay at 50 and 200 uA. The controller's testbench takes the bias down after ``rdy`` with the
       clock stopped and restarts the clock when ``rdy`` falls, for a searched, a saturated and a stored code.
   * - R23
     - The datasheet told the user to keep a stored code in the always-on domain, which VOUT feeds and which is off
       while EN is low, and floating ``load`` and ``code_in`` pins load an arbitrary code with ``sat`` low.
     - false advice
     - ``load`` and ``code_in`` come from logic on VDD that stays powered while EN is low, and are never left
       floating (README pin table and modes, datasheet).
     - Documents (read).
   * - R24
     - The supply detector's level is 2.5 x VREF and its tail is biased from VREF. With VREF held at 0 V on a 10 us
       ramp with EN tied high it released at 1.16 V and ``rdy`` rose with VOUT at 0 V; with VREF rising after the
       ramp (tau = 30 us) the search ran on a VREF near 0.4 V.
     - fail-unsafe flag, wrong trim
     - A second comparator in ``supply_ok`` holds the search until VREF is above 5/19 of VDD (0.42 to 0.51 V over
       the corners and both temperature ends), its tail biased from the first stage's bias line and not from VREF. The datasheet states how
       settled VREF must be when the search starts.
     - ``ramp`` bench at every corner: rows ``vref_missing_rdy`` and ``vref_missing_pass`` with VREF at 0 V, row
       ``vref_lagging`` with VREF rising as 0.6 V x (1 - exp(-t/30 us)) from the ramp's end. ``vref_level`` bench
       prints the present and absent levels.
   * - R25
     - ``rdy`` was described as high once VOUT is in regulation, but it stays high through a sustained sag below
       dropout.
     - a flag that claims too much
     - ``rdy`` is described as a calibration-done flag, not a power-good one. No power-good output was added.
     - Documents (read).
   * - R26
     - Comments that were not true: ``pass_fb``'s XMH "beats Mpf", ``miller_cap``'s "48 us in cal", and
       ``sa_latch``'s XMAB as a copy of a stage-1 finger at another Vsd. The brownout bench did not look at VOUT's
       overshoot on the 1 us recovery edge.
     - comments, an unwatched figure
     - The comments state what was measured. XMAB's current at each corner's VPM and supply is 0.68 to 0.95 uA,
       3 to 7% above a finger's, because the fingers sit at 0.41 to 0.52 V Vsd, not 0.1 to 0.2 V; the tail it sets
       gives a preamplifier gain of 4.5 to 5.3 against the 3 needed, so its size stays. An anti-windup clamp on V1
       lowers the overshoot after a dip.
     - ``latch_decides`` at every corner and both temperatures. Row ``dip_overshoot`` (at most 1.35 V) on the
       ``brownout`` runs: missed at four of twelve points, worst 1.65 V after a 1.0 V dip at ff_hot, and open in
       signoff/pending after six recorded attempts (design notes, "Overshoot when the supply returns from a dip").
