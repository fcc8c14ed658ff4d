=====================================
rivet-sampler design review findings
=====================================

1 Scope
=======

The architecture was read against the specification and its locked limits
before any circuit was drawn. The failing cases below were worked by hand from
the kit's model files; none was simulated at the time of the review. Each row
names the test or sign-off run that now covers the case.

2 Findings
==========

The first review produced the findings in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A trim search at the threshold stops on the last code before the sign
       flips, so up to a whole step (1.5 mV) is left and one sample in five
       misses 1.2 mV.
     - serious
     - The search input sits half a step above VCM, so the search ends on the
       code nearest zero. The step is held between 1.5 and 1.7 mV.
     - tcltest ``trim.test`` (+4.4 mV gives code 19, +8.9 mV gives 22, both
       signs, residue sweep), trim bench row offset_trimmed over 30 samples.
   * - R2
     - One cap_cmim per bit makes the edge share fall with weight, so code
       511 goes missing and the model SNDR drops to about 54.7 dB.
     - serious
     - Bit k is 2^k repeated unit instances and the dummy one more unit, with
       no m=.
     - The array's device list (``xschem/cdac.cell``), from which
       ``xschem/gen_schematic.tcl`` writes one unit instance per unit;
       adc_ramp row conversion_ramp and the model rows sndr and
       model_agreement, whose DC set steps a quarter LSB around 1/4, 1/2
       and 3/4 of the scale.
   * - R3
     - A trim step made by unbalancing the load scales with kT/q, so a
       +12 mV sample trimmed at 27 C drifts over a 5.8 mV span.
     - serious
     - Binary-weighted auxiliary pairs at the input pair's current density,
       driven by a VREF divider, make a step that does not follow
       temperature.
     - trim bench row offset_drift, with the step printed at -40, 27 and
       105 C.
   * - R4
     - The noise budget had no margin and was summed at 27 C, reaching
       55.6 dB at slow_hot.
     - serious
     - Every entry is budgeted at slow_hot with 1 dB of margin (total
       398 uV, 57.0 dB).
     - Model row sndr at every corner.
   * - R5
     - M6 leaves saturation at Vout = 0.15 V and 105 C, so the gain falls to
       61 dB.
     - serious
     - M6 runs at an inversion coefficient of 0.3 or less at 105 C and the
       first stage is cascoded.
     - loop bench rows dc_gain and phase_margin at vin = 0.15 V, hold 0
       and 1, every corner.
   * - R6
     - The top-plate parasitic scales the DAC steps but not the input, so
       with VCM = VREF/2 the codes clip at 0.982 V.
     - serious
     - VCM = 0.55 VREF from a 9:11 rppd divider, which centres the window.
       Bottom-plate sampling was not chosen because it adds ten input
       switches.
     - adc_ramp row conversion_ramp, whose last conversion is at exactly
       1.0 V, every corner.
   * - R7
     - At ss, -40 C, VDD 1.08 V and VDDH 3.6 V the level shifter's
       pull-down is weakest against its pull-up, and its delay reaches the
       first comparison.
     - moderate
     - The shifter is sized for a current ratio of at least 3 at that
       crossing.
     - A block bench of the level shifter at that crossing, run once outside
       CI while the cell was designed (not kept in the project): current
       ratio 3.26, delays 0.61 ns rising and 1.05 ns falling into 50 fF.
       The settle run at that crossing (make crossings) switched sample_h in
       1.22 ns and settled to 0.011 mV, and the adc_ramp run there is
       recorded in the design notes, section 8.
   * - R8
     - An input above the range reaches the comparator's lv gates through
       the driver and the switch.
     - moderate
     - No clamp on the sampling node, because it would add nonlinear
       capacitance and leakage. The absolute maximum VIN is 1.32 V.
     - One settle run to and from 1.32 V (make overrange, design notes,
       section 9): at most 1.35 V across an lv gate, and full recovery of
       the next sample. The README and the datasheet's absolute maximum
       ratings state it.
   * - R9
     - The SAR control runs in Verilator and draws no supply current, so
       the power row misses it.
     - moderate
     - adc_sine adds a transistor-level run of the synthesized control over
       two conversions and prints each share.
     - adc_sine row power, with the logic's share printed.

3 Second review
===============

A second reading of the plan raised the two cases below. Each was checked
with the shortest run that could show it, and the table gives the result.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The model's sine would see only quantization and noise, while the
       switch pedestal, the top-plate capacitance and the driver gain all
       bend the transfer curve with VIN. A bow of 0.65 LSB would leave the
       transistor sine (54 dB row) and the ramp (2 LSB row) passing while
       the real converter misses 56 dB.
     - serious
     - The model bench measures the held top-plate voltage after a long
       track at six inputs from 0.15 to 1.0 V at each corner (driver gain
       and offset, switch pedestal and the top-plate capacitance, which it
       also takes as a table against voltage), and the model applies both
       in its sine and DC runs.
     - Model bench rows sndr and model_agreement at every corner, and the
       CDAC driver fault, which moves both.
   * - S2
     - An ungated comparator also evaluates during track, and its kick
       disturbs the sample in a way that depends on the input, while the
       settle bench, which subtracts two equally disturbed samples, still
       passes.
     - serious
     - The comparator clock is NOR(CLK, sample) from kit cells, so the
       comparator stays in reset while sample is high. The settle and trim
       benches clock it the same way. A settle run at typical with the
       comparator clocked from CLK alone (a patched copy, run once) showed
       11.9 mV peak to peak on the top plate during track, against 0.5 mV
       with the gated clock, and settled samples 0.56 mV (at 0.5 V) and
       1.5 mV (at 1.0 V) above the gated design's. The settling error
       itself passed in both, as the case says.
     - The project's own row track_quiet (settle bench, top plate peak to
       peak over the last 50 ns of a long track, at most 1 mV).

4 Review of the first landing
=============================

The first landing was read as a design review (its device lists, benches,
sign-off logs and a few extra runs), and the plan for the drawn core and the
model was read with it. The findings are in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The driver's sampled noise (149 uV at slow_hot) was over its 90 uV
       budget, which left the budget's SNDR estimate 0.6 dB above the
       specification.
     - serious
     - The budget was re-balanced around the input-referred LSB (quantization
       268 uV, driver 160 uV, comparator 210 uV, CDAC and distortion
       110 uV, 57.0 dB at its limits), and .noise benches of the driver and
       the comparator run at every corner.
     - Rows driver_noise and comparator_noise at every corner, with
       noise_band and resistor_noise guarding the integration; the model
       row sndr.
   * - L2
     - CI took 40 minutes and about 250 CPU-minutes, and the long converter
       runs started last.
     - serious
     - The locked rows list the longest benches first. The trim bench
       starts each decision from a node set and makes 35 decisions a
       sample instead of 69, and the trim step at -40 and 105 C moved to
       make trim-step. The extracted driver is simulated with its fingers
       merged (62 transistors, where Magic writes 492), adc_ramp converts
       24 points of its ramp instead of 32, the settle clock starts two
       cycles before the first hold, and the monitoring sequence runs at
       typical. The trim node set now leaves out the array's inner nodes
       and the trim-code nodes, and the reported trim figures take fewer
       bisection steps. With the model bench and its fault, the run of
       da3cf6e took 61.7 minutes and 313 CPU-minutes (design notes 11.3);
       the command benches' runs now write their own logs, the model's
       DC set and the sine record convert in parts side by side, and the
       run of 31872b2 took 28.6 minutes and 187 CPU-minutes (design notes
       11.6).
     - The README's CPU table of each landing's CI run; the pending rows
       cpu_budget and ci_time were removed with the run of 31872b2.
   * - L3
     - The decks included the kit's standard cells from a fixed install
       path.
     - minor
     - Decks leave the kit cells to the sign-off tool, and command benches
       take them from PDK_ROOT.
     - A search of benches/, spice/ and scripts/ for the path finds none.
   * - L4
     - The untrimmed offset had a mean of about -3.8 mV, so a sample at
       4.5 sigma could not be trimmed with a small step.
     - moderate
     - The nominal channel offset was -2.72 mV at typical: a switch pedestal
       of +3.44 mV at VCM, the driver -0.52 mV and the comparator +0.27 mV.
       The switch dummy was shrunk from 20 um to 17.6 um, which leaves a
       pedestal of about +0.6 mV that cancels the other two.
     - Trim bench rows offset_untrimmed and offset_untrimmed_mean over 30
       samples.
   * - L5
     - A monitoring sequence (0.25, 0.95, 0.55 V) stopped the simulator at
       typical in cycle 15 of the seventh conversion, where the comparator
       fired although no decision was read.
     - serious
     - The stop did not come back in four forms of the sequence on the
       landed design, but the same stop came back in ramp runs at typical
       and slow_cold on the drawn driver, each in an ordinary regeneration.
       ngspice's default sparse solver failed on the badly scaled matrix of
       the array (1024 capacitors with 55 mOhm in series), and KLU ran all
       three through, so the converter decks and the settle bench use KLU
       (design notes, section 7). The comparator is also held in reset in
       every cycle whose decision is not read (idle from the control).
     - Row sequence_spread on the adc_sequence bench at typical, and the adc_ramp,
       adc_sine, settle and trim runs of every CI run.
   * - L6
     - Every leaf schematic is a grid of devices joined by labels.
     - minor
     - The driver and the comparator are drawn. Their devices are placed by
       function and joined by wires, labels connect only ports, supplies and
       the trim bits, and every inner net is named on its wire. The names,
       sizes and reasons still come from the device lists. The other four
       cells stay generated.
     - tcltest ``schematics.test`` (xschem netlist of each drawn schematic
       against that of its device list, planted width and net faults).
   * - L7
     - M6 and its replica M11, and bias MN1 and MN2, had finger widths that
       cannot be matched in layout.
     - serious
     - M6 is 70 fingers of 14.29 um, M11 two of the same, MN1 and MN2 five
       and twelve fingers of 8 um. The loop at fast_cold and the settle
       bench at slow_hot were rerun on the schematic with 40 fF on o1
       before drawing (58.9 degrees, 0.285 mV).
     - Rows phase_margin and settling on the extracted driver at every
       corner.
   * - L8
     - The start-up fault patched only the device list, which the drawn bias
       hides, and only nets labelled on metal can be probed in a drawn
       block.
     - serious
     - The start-up fault patches the device list, its schematic and the
       layout script together. hi, lo and o1 are labelled on metal in the
       drawn driver.
     - The faults check of both configurations.
   * - L9
     - The model cannot take the top-plate attenuation from the netlist.
     - serious
     - The model bench steps bits 9 to 5 one at a time and bits 4 to 0
       together with the switch open at 0.49, 0.65 and 0.82 V, and takes
       the capacitance of the floating top plate from -0.1 to 1.3 V. The
       bit capacitances from the three levels agree within 0.003%, and the
       attenuation comes out at 0.935 to 0.945 over the corners.
     - Model row model_agreement at every corner.
   * - L10
     - A mirror copy alone is too easy a load for the drawn bias to start
       into.
     - serious
     - core_startup holds the drawn bias with the drawn driver as its load
       (CPB included), and a mirror copy only reads the current.
     - Core row bias_startup at every corner.

5 Review of the third landing
=============================

The third landing was read as a design review (device lists, layout
scripts, benches, the datasheet's curves and one clean-clone CI run), with
extra settle runs at slow_hot for full-range steps and the switch's
on-resistance at every corner. The findings are in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - A full-range step at slow_hot does not settle on the extracted
       driver. Falling from 1.0 to 0.15 V leaves 2.2 mV at 43 ns and
       0.86 mV at 50 ns. Rising, the top plate starts to slew 8 ns late,
       slews at about 27 V/us, overshoots by 19 mV and rings, so the 45 ns
       sample lands near a zero crossing by chance. The phase margin at
       fast_cold is 56.4 degrees.
     - serious
     - The driver was retuned for the 1.75 um array (design notes 2.10): the
       sinks carry the tail and the whole trim current, the output stage
       1.5 times its current, the pair a lower gm/Id, and Rz, M6 and the
       self-bias resistor were resized and redrawn. On the extraction the
       worst full-range error is 0.377 mV (slow_hot, rising, 45 ns) and
       the smallest margin 61.5 degrees (fast_cold, track).
     - Rows settling_full_range (0.15 to 1.0 V and back, 45 and 50 ns)
       and phase_margin_60 (track and hold at 0.15, 0.575 and 1.0 V) at
       every corner.
   * - T2
     - The falling full-range step at slow_hot with a 45 ns track stopped
       ngspice with "Timestep too small" in a comparator decision during
       hold, with KLU on, and the settling sweep lost the same point.
     - serious
     - The latch regenerated with about 85 ps, and the step control let a
       step of 1.5 time constants through because the latch nodes hold
       less charge than chgtol; Newton then diverged. Every deck in which
       the comparator decides includes latch_step.inc, a copy of the
       latch's differential voltage on 1 pF that brings the relative
       truncation test into play (design notes 11.8). No tolerance
       changed.
     - settling_full_range at every corner, and the settling sweep at
       typical and slow_hot with every point present.
   * - T3
     - A clean-clone CI run took 32.8 minutes and 214.6 CPU-minutes, over
       the 30 minutes and about 200 CPU-minutes that CI may use, before
       the new rows.
     - moderate
     - The full-range rows add 16 settle runs. The unjudged 27 C trim step
       moved to make trim-step, the monitoring sequence converts its three
       levels side by side, and the driver benches start from a node set
       (design notes 11.4 and 11.9). The clean-clone run of dad5543 took
       28.7 minutes and 198.7 CPU-minutes, with a spread of about 2%
       between runs.
     - The README's CPU table of each landing's CI run.
   * - T4
     - The loop, noise_driver, core_gain, settle and adc_ramp benches
       reached their operating point only through ngspice's transient
       fallback at some corners, and no bench showed which point its .ac
       or .noise analysis linearised about.
     - moderate
     - Each .ac and .noise bench prints op_vin_v, op_out_v, op_offset_mv
       and op_output_ua (noise_comparator its own levels). The driver
       benches start from a node set taken in track at 0.575 V in the
       same run, and none falls back any more (design notes 11.4).
     - The operating-point figures in each run's log, and design notes
       11.4.
   * - T5
     - The model bench writes its channel, capacitance and comparator
       decks as Tcl strings, so they cannot be opened and run as decks.
     - moderate
     - The decks are plain decks under benches/ (model_channel.sp,
       model_cap.sp, model_comparator.sp, with the top-plate network shared
       in top_plate.inc), which blocks.tcl reads and parameterises through
       bench_body. Each runs alone through signoff sim.
     - The model bench's printed figures and parameter files, equal byte
       for byte before and after the move at all four corners (signoff sim
       of the model bench on 150f0cc and on the moved decks, both on the
       same netlists), and the bench_body cases of tests/blocks.test.
   * - T6
     - Row R2 named a CDAC generator that the project does not hold, and
       the reason of row sequence_spread still said that the sequence
       stops the simulator at typical.
     - minor
     - Both corrected. R2 names the array's device list and its schematic
       writer. sequence_spread gives its corner's real reason.
     - This table and signoff/rivet.toml, by reading.
   * - T7
     - The unit of 1.6 by 1.6 um has a sigma of 0.625%, so the MSB
       transition's DNL has a sigma of about 0.2 LSB, and no row draws
       array mismatch.
     - serious
     - The unit grew to 1.75 um, the largest within the specified array
       size of up to about 5 pF, which puts the MSB transition's sigma at
       0.183 LSB. The datasheet states a yield of 99.4% for 0.5 LSB and
       above 99.9999% for no missing code. The array bench core_cdac draws
       every unit's mismatch.
     - Core row cdac_dnl over 30 samples at typical, on the schematic
       array until it is drawn.
   * - T8
     - The array's plate parasitics exist only in an extraction, so today's
       attenuation, bit weights and top-plate load rest on device
       capacitance and a wiring estimate.
     - serious
     - The top-plate wiring and its shield are budgeted at 0.2 pF (Cwtop),
       and the array is drawn and extracted in later work.
     - core_cdac's attenuation figure at every corner now; cdac_dnl and
       top_settling on the drawn array later (signoff/pending).

6 Review of the plan beyond the specification
=============================================

The plan for the work beyond the specification was read once by reading
alone, against the specification, the locked limits, the device lists and
the benches. The findings are in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - On a rising step the pair's common source follows the output, so
       the slew is I5/(Cc + C_tail) and I5/Cc = 2 wu/(gm/Id). At a gm/Id
       of 13 at 105 C the pair gives at most about 52 V/us, and 33 to
       40 V/us with 0.5 to 1 pF on the tail, so current alone buys no
       slew.
     - serious
     - The pair's gm/Id was lowered (140 um, 13.7 at 27 C), the tail raised
       to 124 uA at typical and the sinks above the tail and the whole
       trim current (design notes 2.10). The rising slew at slow_hot is
       35 V/us on the extraction, short of the 50 V/us budget, while the
       rows are met; the trim rows were rerun.
     - settling_full_range and phase_margin_60 at every corner, and the
       trim rows.
   * - P2
     - An onset of 8 ns, 17 ns of slewing and 25 ns of linear settling
       sum to 50 ns, and the falling error decays with about 7 ns, twice
       the loop's 1/wc.
     - serious
     - The budget was measured on the extraction at slow_hot (design notes
       2.10): onset 3.0 and 2.0 ns, slew 35.0 and 45.9 V/us, overshoot
       20 mV rising, time constants 5.1 and 3.5 ns. The slow falling
       component came from vcn and za, which now sit at lower impedance.
       The rising step misses the slew, overshoot and time-constant terms
       of the budget while meeting the row.
     - settling_full_range at 45 and 50 ns.
   * - P3
     - A bit merged into one larger capacitor keeps its area but not its
       perimeter, which brings back R2's missing code at the MSB
       (-1.96 LSB).
     - serious
     - Units are merged only by m, in a generated copy of the array
       (scripts/merge_units.tcl) that the converter configuration
       simulates. The model bench measured the same bit weights on both
       netlists within 0.0002 LSB at typical. core_cdac keeps every unit.
     - The model bench's bit weights, rows sndr and model_agreement.
   * - P4
     - switch_ron on a capacitance-only extraction reads the devices alone
       and cannot see the contact and strap resistance that the drawing
       adds.
     - serious
     - The switch is drawn, and its row is judged on signoff's own
       extraction with resistance (parasitics = "rc" for that cell in the
       core configuration), which adds 1.8 Ohm at slow_hot and 1.0 V.
     - Core row switch_ron, and the planted fault that takes two pass
       fingers out of the layout and the device list.
   * - P5
     - The drawn top plate had no parasitic budget, and 1.0 V converts only
       while the attenuation a stays at least 0.9.
     - serious
     - The top-plate wiring and shield are budgeted at 0.2 pF, and
       core_cdac prints a, which must stay at least 0.91 at every corner.
       The drawn switch (11 fF on b) and comparator (16 fF on inp) take
       their part of the budget from their extractions, and the array's
       estimate keeps the other 173 fF.
     - core_cdac's attenuation figure, and conversion_ramp with its last
       conversion at 1.0 V.

7 Findings on the drawn blocks
==============================

Later runs on the drawn blocks found the cases in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - At slow_cold a 0.3 mV decision reached the control's flop 0.25 ns
       before its clock edge, inside setup and uncertainty.
     - serious
     - A larger tail and output latch (design notes 4.8), and dec taken
       at 11.2 ns.
     - decision_taken, decision_setup, flow rows.
   * - D2
     - At ff, 105 C and 0.15 V out the driver's gain fell to 61.3 dB, its
       cascode M4B in triode.
     - serious
     - vcn follows an M6 replica (design notes 2.11).
     - driver_gain at the core's two fast and hot corners.
