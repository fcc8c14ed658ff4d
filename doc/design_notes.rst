===========================
rivet-sampler design notes
===========================

Each note records a design failure met while building the macro, with its
cause and its fix. The run that showed it is named in each note.

1 Bias
======

1.1 Reference current far too high
----------------------------------

The first sizing took the beta multiplier's W/L from strong-inversion
formulas and gave 440 uA. MN1 now runs in weak inversion (W/L 40), which
brings the reference to 16 uA at typical.

1.2 Reference current spread
----------------------------

rsil spreads by about 2.1 times across the corners, and the reference
reached 29 uA at fast_cold. K = 2.4 with R = 2.9 kOhm keeps it between
11.8 and 24.6 uA.

1.3 Start-up that did not release
---------------------------------

With a narrow MS2 the start-up node stayed between 0.7 and 1.5 V after the
bias had started, so MS3 kept injecting. MS2 was widened to 8u/0.45u.

1.4 Drawing the bias
--------------------

The first LVS run left MN3's gate open. With only a top gate contact the
kit's generator centres the cell, not the gate, so every gate sat 0.095 um
below where the script put it, and MN3's drain-to-gate link missed. The cell
origin is now raised by that amount. The n-well reached only 0.5 um past the
ntap ring (NW.e1 needs 0.62 um in thick oxide) and the ring's Metal1 left
notches at its corners (M1.b), both mended in the script. A snaked rsil from
Magic's generator extracted with a negative width, so R1 is drawn as 21
straight bars of 20 um joined in series with Metal1, which LVS merges back
to 420 um. LVS also refused the wire load estimates of the device list as
ideal elements, so the drawn blocks no longer carry them and the extraction
gives their wiring instead.

2 Driver
========

2.1 Unity-gain frequency at slow_hot
------------------------------------

With Cc = 2 pF and an L = 0.6 um input pair the unity-gain frequency was
25 MHz at slow_hot, against the 40 MHz that the settling budget needs. The
pair was widened to 200u/0.45u and Cc set to 1.74 pF, which gives 42 to
44 MHz there.

2.2 Phase margin below the formula
----------------------------------

Rz = (CL + Cc)/(gm6 Cc) gives about 0.53 kOhm, but the first-stage node
carries about 0.9 pF, most of it M6's gate, which pulls the second pole
down. The loop then showed 41 degrees. Rz was raised to 1.17 kOhm at
typical (MZ 7u/0.45u) and the pair and load devices were shortened. Its
replica bias keeps Rz gm6 between 8.3 and 8.8 over the corners.

2.3 Phase margin at fast_cold
-----------------------------

With Cc = 1.5 pF the track phase margin at fast_cold was 49.5 degrees,
because the bias current there is about 1.5 times typical. Cc was raised
to 1.74 pF. A larger Rz would have helped the margin further, but it
made a slow pole-zero doublet, and slow_hot settling grew to 0.92 mV, so
MZ = 7 um is the compromise.

2.4 Trim step
-------------

The first divider gave a step of 1.37 mV. The middle divider resistor was
raised so that dV is 90 mV. Steps then alternated between 1.70 and 1.51 mV,
because bit 0 used a 1.875 um finger and the other bits 3.75 um. Every trim
pair and the input pair are now built from identical 2 um fingers.

2.5 Sink headroom
-----------------

The current sinks had only 50 mV of saturation margin at the slow corners.
A narrower M12 (0.7 um) puts the fold nodes near 0.35 V.

2.6 Noise above its budget
--------------------------

The first cut's bench put the driver's sampled noise at 149 uV rms at
slow_hot against a budget of 90 uV. The folded cascode's sinks, loads and
trim pairs add about 1.7 times the input pair's noise, which gives about
6.6 kT/Cc, where 90 uV allows 2.7 kT/Cc. A telescopic load would avoid the
sink noise but has no headroom at VIN = 0.15 V, and 90 uV would take about
2.7 times Cc and gm1, well over the power budget. The budget was re-balanced
instead, with quantization taken at the input-referred LSB of about 0.93 mV
(268 uV): driver 160 uV, comparator 210 uV, kT/C 36 uV, VCM divider 40 uV,
CDAC mismatch, settling residue and distortion 110 uV, which totals 396 uV
(57.0 dB) at the limits. The noise_driver bench now takes the noise as the
charge that flows through the switch over the array capacitance, because
the bottom-plate drivers move the plates with the top in track and that part
is not kept once the plates are driven again. In the CI run of commit
936aa27 (extracted driver and bias, schematic switch, array and comparator)
it gave 146 uV at slow_hot and 104 to 130 uV at the other corners, and the
budget estimates 58.0 dB at slow_hot with the comparator's .noise estimate
of 130 uV.

2.7 Operating point from a zero start
-------------------------------------

Several benches that hold the driver stopped before their first time step
with "Transient op failed, timestep too small" (settle at slow_hot and
slow_cold with the input at its high level, loop in hold at 1.0 V). gmin and
source stepping both failed although the circuit has a single solution. A
guess for any one internal node of the driver let gmin stepping finish.
The loop and trim decks now give a node set for the trim divider (0.545 and
0.455 V), which does not depend on the corner or the input, and the
transient benches start from supplies at 0 V that rise in 200 ns, so their
operating point is a simple one and the bias starts as on power-up. The
sign-off run still notes that some operating points (the loop in hold,
where the top plate floats by design, and the settle and adc_ramp runs at
the cold corners, at 0 V supply) converged only through ngspice's transient
fallback. None of those runs failed, and the transient benches read nothing
before 2 us.

2.8 Phase margin lost in the first drawing
-----------------------------------------

The first drawing routed every net on long Metal4 tracks and Metal3 spines.
Its extraction gave 320 and 336 fF on the fold nodes (5 fF had been
estimated), 253 fF on tail, 210 fF on out and 186 fF on o1, and the track
phase margin at fast_cold fell to 51 degrees. The second floorplan stacks the
trim row, the input pair and M3 with their fold strips in one column joined
by two short Metal3 straps, puts M7 under M6 so that one drop carries out to
M7 and Cc, narrows and spaces the strip buses in the 2 um rows, and keeps
spines for static nets only. The fold nodes came down to 107 and 126 fF,
tail to 200 fF, out to 153 fF and o1 to 157 fF, of which about 112 fF lies
in M6's own generator cells. The margin at fast_cold was 56.1 degrees on
that extraction, and 56.4 degrees in the CI run of commit 936aa27 with the
fingers merged.
Scaling the extracted capacitances one group at a time showed the mirror
nodes (za, ya, xa, xb) and then o1 and the fold nodes to be worth the most
per fF, and that most of what is left sits inside the devices.

2.9 Drawing the driver
----------------------

Magic writes rppd without the EXTBlock layer, so the kit's decks saw no
resistor and LVS counted 0 rppd against 4. layout/extblock.py adds EXTBlock
over each rppd body after Magic writes the GDS. The end dummies of M3 and M8
first had their gates on nbias and ya, so LVS did not drop them as shorted
dummies; each dummy gate is now tied to its outer strip. A widened ring tie
of 0.31 um sat 0.21 um from a gate bar (M1.e), and single-via tracks and
spines were under the minimum area on Metal3 and Metal4 (M3.d, M4.d). The
tie was narrowed to 0.30 um, and tracks and spines got a minimum length.
Magic writes a node's whole diffusion, tap rings included, on the first
device terminal that it lists for the node. In the driver every such lump
lands on a source whose bulk is the same net, so it adds no capacitance in
simulation.

2.10 Full-range steps at slow_hot
---------------------------------

With the 1.75 um array and the drawn driver of the previous landing, the
settle bench at slow_hot (full-range steps, 45 ns) left 21.4 mV on the
rising step, with a 48 mV overshoot, and 1.42 mV on the falling one, and
the track phase margin at fast_cold fell to 54.4 degrees with the larger
load. Saving the driver's inner nodes and branch currents in those runs
showed where the step went:

* The fold sinks carried 78 uA at slow_hot against a tail of 69 uA plus up
  to 24 uA of trim current. On each step the fold node that takes the
  whole tail rose to 0.85 V, its input device went into triode and its
  cascode turned off, and the mirror's gate (za) swung by up to 0.6 V.
  The current into Cc was then the other sink less its trim share, about
  47 to 54 uA, not the tail, so both directions slewed at 25 to 31 V/us.
* On the rising step M7 (242 uA at slow_hot) could drive the top plate,
  the output node and Cc (7.3 pF) at only 33 V/us, so the output stage
  was the first limit there.
* On a rising step the off input device adds its whole gate-to-channel
  capacitance to the tail, because its bulk is the tail, and M6's Cgd
  (about 0.3 pF at 1000 um) adds to Cc.
* After slewing, the error decayed more slowly than 1/wc. The cascode
  gate vcn sat behind 30 kOhm (M12 at 5 uA) and was kicked by 7 to 70 mV
  through M4's Cgd, za came back through the 8.8 kOhm self-bias resistor,
  and a larger Rz leaves a doublet (section 2.3).

The onset of the review's runs (8 ns) was not seen once the array was
the larger one: the top plate started to move 2 to 3 ns after the input
step in every run below.

Each attempt below was made on the extracted driver with its devices
resized in the netlist, and judged by full-range steps at slow_hot (45 and
50 ns, trim code 16, and 31 on the rising step) and the loop at fast_cold.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Attempt
     - rising, 45 ns
     - falling, 45 ns
     - margin at fast_cold
     - VDDH current at typical
   * - 0: drawn driver of the previous landing
     - 21.4 mV
     - 1.42 mV
     - 54.4 deg
     - 579 uA
   * - 1: M7 at 1.6 times its current
     - -0.79 mV
     - 1.12 mV
     - 58.3 deg
     - 780 uA
   * - 2: also the sinks at 1.5 times, the tail at 1.4 times, vcn at
       three times its current with a 0.8 pF decoupling capacitor
     - 0.39 mV
     - 0.40 mV
     - 55.8 deg
     - 894 uA
   * - 3: the pair at lower gm/Id (140 um), the sinks above the tail and
       the whole trim current, M7 at 1.5 times, M6 at 714.5 um, Rz and
       the self-bias resistor lower, vcn at twice its current without the
       capacitor
     - 0.37 mV (0.43 at code 31)
     - 0.28 mV
     - 62.2 deg
     - 864 uA

Attempt 2 raised gm1 with the tail at the same pair, so the unity-gain
frequency at fast_cold reached 108 MHz. In attempt 3 the pair's gm/Id is
13.7 at 27 C (16 before), and the spread of the unity-gain frequency over
the corners is 40 to 102 MHz. The vcn capacitor was left out because it
lengthened vcn's recovery (0.31 against 0.28 mV at 50 ns, falling). A
pair of 100 um was worse in both directions (0.52 and 0.42 mV), and one of
170 um better (0.32 and 0.29 mV) but at 59.4 degrees at fast_cold. Rz
trades the two directions: MZ at 5.5 um gave -0.06 and 0.80 mV, and at
9 um 0.26 and 0.34 mV in attempt 2's circuit. The trim pairs kept their
2 um fingers and 32 uA, so their current density is below the pair's and
the trim step moves slightly (section 10).

Attempt 3 was drawn (the pair on 1.4 um fingers in the same four-row
common centroid, M5 of 16 fingers, M3 of 14 um fingers, M7 of 60 fingers
under M6 of 50), passed DRC and LVS, and its extraction gave the figures
in the table below (settle bench at slow_hot, full-range steps).

.. list-table::
   :header-rows: 1

   * - Figure
     - Rising
     - Falling
     - Budget
   * - onset, input step to 2% of the step
     - 3.0 ns
     - 2.0 ns
     - at most 4 ns
   * - slew on the top plate, 10 to 80%
     - 35.0 V/us
     - 45.9 V/us
     - at least 50 V/us
   * - overshoot after slewing
     - 20.0 mV
     - none
     - under 5 mV
   * - time constant fitted to the error from 10 to 0.3 mV
     - 5.1 ns
     - 3.5 ns
     - at most 3.5 ns
   * - error at 45 ns
     - 0.377 mV
     - 0.320 mV
     - within 0.5 mV

At the extreme trim codes the trim pairs move each fold node's current by
up to 16 uA, and the settled level moves by about 22 mV. The full-range
runs at slow_hot (signoff sim of the settle bench with trim_code = 0 and
31, 45 ns) gave 0.282 and 0.440 mV at code 0 and 0.394 and 0.463 mV at
code 31 (falling and rising), so slewing holds there, with the sinks above
the tail and the whole trim current.

The rows are met with about 0.12 mV to spare at code 16, but the rising
step misses three terms of the budget. Its slew is set by the tail through Cc, M6's
Cgd and the tail node, and its overshoot by the recovery of the fold node
and the mirror that slewing leaves behind. A smaller pair would cut the
tail's capacitance but costs unity gain at slow_hot, and a larger tail
costs power that the 3.15 mW target no longer holds.

2.11 DC gain at fast transistors and 105 C
------------------------------------------

The core configuration's driver_gain row, run at ff and 105 C with bcs
passives at both ends of VDDH, gave 61.3 dB at 3.6 V and 64.3 dB at 3.0 V
with the output at 0.15 V (75.2 and 77.2 dB at 0.575 V), under 66 dB. The
same fast corner at 27, 65 and 85 C gave 82.4, 74.4 and 68.4 dB at 0.15 V.
The operating points of the extraction showed two causes. The cascode gate
vcn came from the long diode M12, whose drop sits near its zero-temperature
point (1.17 to 1.20 V at every corner), while M4's VGS falls by 0.12 V from
slow_cold to ff and 105 C. The fold nodes therefore rose to 0.45 to 0.48 V
just where o1 (M6's VGS) is lowest, 0.53 to 0.56 V, so M4B had 0.09 to
0.11 V against a Vdsat of 0.18 V and sat in triode (gds 330 to 500 uS,
against 21 uS for M4A). With the input at 0.15 V the pair also kept only
0.05 to 0.08 V over its Vdsat. A forced vcn showed that at ff and 105 C the
sinks' Vdsat (0.27 V) and o1 less M4B's Vdsat (0.35 V at 1.0 V out) leave
a window of about 90 mV for the fold nodes, while slow_cold needs vcn at
1.10 V or more to keep the sinks saturated, so vcn must fall with o1.

vcn now sits 0.38 of M12's drop above rb, the drain of M14, a diode of two
of M6's fingers at M6's current density, so rb follows o1 within 20 mV. M12
stands on rb, the rppd resistors RVT and RVB divide its drop, and M13
carries 18.6 uA at typical. The other branches were tried on the extracted
netlist with the devices edited, and the table gives the worst margin over
Vdsat that each left on the sinks and M4B at the sign-off corners.

.. list-table::
   :header-rows: 1

   * - Cascode gate
     - Worst DC gain
     - Sinks and M4B
   * - a diode at M4's density on a copy of M6
     - 50 to 66 dB (vcn 1.51 V at typical)
     - not read
   * - two stacked copies of M6
     - 74.0 dB
     - 10 mV (slow_hot, typical, fast_cold, slow_cold)
   * - a resistor on a copy of M6, its drop following the bias current
     - 73.8 dB
     - 35 mV (slow_hot, fast_cold, ff at 3.0 V)
   * - M12 divided on a copy of M6 (kept)
     - 74.1 dB
     - 42 mV (ff and 105 C, 1.0 V out)

The drawn driver (37237 um2) passes DRC and LVS. The table below gives the
operating points on its extraction before and after, with the output at
0.15 V. Margins are Vds less the model's Vdsat.

.. list-table::
   :header-rows: 1

   * - Corner
     - fold nodes (V)
     - pair (V)
     - sinks (V)
     - M4B (V)
     - DC gain (dB)
   * - ff, 105 C, 3.6 V
     - 0.48/0.45 to 0.34/0.32
     - 0.08/0.05 to 0.20/0.18
     - 0.21/0.18 to 0.07/0.05
     - -0.07 to 0.06
     - 61.3 to 74.1
   * - ff, 105 C, 3.0 V
     - 0.45/0.43 to 0.32/0.31
     - 0.09/0.06 to 0.21/0.19
     - 0.06/0.05 after
     - -0.05 to 0.07
     - 64.3 to 75.1
   * - slow_hot
     - 0.39/0.38 to 0.35/0.34
     - 0.29/0.28 after
     - 0.15/0.14 to 0.11/0.09
     - 0.13 to 0.18
     - 84.1 to 83.7
   * - slow_cold
     - 0.34/0.33 to 0.39/0.39
     - 0.46/0.45 after
     - 0.14/0.13 to 0.20/0.19
     - 0.34 to 0.28
     - 93.1 to 93.8

At ff and 105 C the sinks and M4B keep 42 to 74 mV, which is most of the
90 mV window, and the gain there is within a dB of what the forced vcn gave.
At 27, 65 and 85 C the fast corner now gives 84.3, 80.0 and 77.2 dB at 3.6 V.
The branch draws 8.2 uA more from VDDH at typical (27 uW). Section 2.5's
M12 alone no longer sets the fold nodes.

3 CDAC
======

3.1 Bottom-plate settling of the MSB
------------------------------------

With bit 9 driven by a 6u/12u inverter and a minimum-size input inverter,
a bench of the array alone at ss, 105 C, VDD 1.08 V (bit 9 falling while
bit 8 rises) left the top plate 0.56 mV from its final value 4.9 ns after
the edge. The comparison starts about 5 ns after the edge, so half an LSB
was still moving. The cause was the plate inverter's on-resistance against
the 1.05 pF that bit 9 sees, and the slow gate edge from the minimum input
inverter. Doubling the plate inverters of bits 9 to 7 and sizing the input
inverters at a tenth of them brought the residue to 7 uV at 4 ns.

3.2 VCM network against comparator kickback
-------------------------------------------

The comparator's kick of 12 to 15 fC on each input returns at reset, but it
left the VCM node of 3 to 4 pF behind 25 kOhm moving by up to 0.3 mV over
four decisions, while the top plate (4.2 pF, floating) followed its own kick
exactly. The comparator bench run for the first cut showed an input error
of -0.6 mV at the moment the latch fires, drifting from one decision to the
next. The cause was the mismatch of the two input networks. The divider
units were lengthened from 5.2 kOhm to 51 kOhm, so VCM is 4 pF behind about
250 kOhm and looks like the top plate. The comparator bench with VCM as
4.1 pF behind 250 kOhm kept the error within 0.05 mV. The divider draws
1 uA from VREF.

3.3 VCM after power-up
----------------------

A sine run at typical whose bench reference rose with the supplies at 200 ns
converted its first ten samples high (836 for 0.77 V, 1023 for 0.96 V),
coming right over the next 8 us. With the divider at 250 kOhm behind 4 pF,
VCM has a time constant of 1 us and needs about 9 us to come within 0.1 mV
after VREF appears. The benches now apply the bench reference from the
start, as a system does before it enables the macro. The macro therefore
needs about 10 us from VREF to its first valid conversion, which the
datasheet must state.

3.4 Unit size and the MSB transition
------------------------------------

The DNL at the MSB transition is (C9 less the sum of C0 to C8)/LSB - 1. Its
variance is that of 1023 units, so its sigma is 32 times the unit's: 0.200
LSB with the first unit of 1.6 um and 0.183 LSB at 1.75 um. Each lower
transition involves 2^(k+1) - 1 units and has less. The cap_cmim mismatch
scales the whole device, edge included, by 1%/sqrt(area in um2). At 1.6 um
a fixed set of 30 samples met the 0.5 LSB row with a probability of only
68%, so the unit was grown to 1.75 um, the largest within the specified
array size of up to about 5 pF, where that probability is 83% and the part
yield 99.4% (datasheet section 7.1). Three sigma would need 1.92 um and
about 6 pF. The array bench (core_cdac, 30 samples at typical) gave
0.365 LSB at worst with 1.6 um units and 0.334 LSB at 1.75 um, from the
same draws.

Each bit repeats its unit, because the edge capacitance (0.28 fF of the
4.87 fF unit) must scale with the weight. A netlist with one square device
per bit of the same area gave a DNL of -1.80 LSB at the MSB in core_cdac
at typical, a missing code, and -1.23 LSB at bit 8.

4 Comparator
============

4.1 State-dependent latch load
------------------------------

A NAND output latch loaded the regeneration nodes differently in its two
states, which acted as a memory of the last decision, so alternating
0.1 mV inputs were decided wrongly. An inverter on each regeneration node
now feeds a NOR latch, so the load does not depend on the stored state.

4.2 Noise too high
------------------

The first cut integrated for only about 0.1 ns and gave 0.62 mV rms. A
97 fF cap_cmim on each integration node and a 6 um tail that limits the
current lengthened the integration and brought the estimate to 0.18 mV at
27 C. The noise_comparator bench now takes the .noise of the cell held at
the midpoint of its integration phase over a bandwidth of 1/(2 Tint), with
Tint from a transient of the cell at each corner, and gives 123 uV at
typical and 130 uV at slow_hot. How the first estimate chose its window is
not recorded.

4.3 Kick that did not return
----------------------------

With a floating tail, the tail node was left in a different state after
each reset, and the offset drifted by 0.5 mV per decision. A reset PMOS on
the tail returns the top plate to within 1 uV.

4.4 Kick charge
---------------

The kick was 25 fC per decision. A 21 fF cap_cmim from each input to clk
cancels most of it (12 to 15 fC left), at the cost of a slower decision at
slow_cold (4.07 to 4.40 ns) from the extra load on the clock gate.

4.5 Decision time at slow_cold
------------------------------

A 16 um input pair took 5.02 ns at 0.1 mV at slow_cold, because the pair's
current limits speed there. A 24 um pair takes 4.40 ns.

4.6 Drawing the comparator
--------------------------

At L = 0.13 um the 0.55 um gate pads of the shared finger-row procedure
overlap at the 0.51 um finger pitch, which joined every gate of the input
pair to the dummies, so LVS shorted inp, inn and tail. The pads are now
sized from the pitch, and neighbouring fingers on one gate share a bar. The
narrow pads and the kit's lower gate bar on single fingers then gave 69
Metal1 minimum-area errors, which the shared bars and a taller lower bar
removed. The procedures draw the driver's GDS unchanged.

Two planted faults were tried before the one that the core configuration
holds, and the drawn noise row caught neither: the integration capacitors
left out of the layout and the device list gave 180.2 uV at typical and
200.3 uV at slow_hot, and the upper row of the input pair left out gave
124.6 and 139.7 uV, all under 250 uV. The row therefore does not guard the
integration capacitors on its own. The fault that is kept crosses the
outer pair of each row to the other input in both files, which LVS passes
and which gives 331 uV at typical (218 uV at slow_cold).

4.7 Offset from unmirrored wiring
---------------------------------

The first drawing was mirrored in its placement but not in its wiring, and
the model bench measured a comparator offset of 4.93 mV at typical against
0.52 mV on the schematic. The converter then disagreed with the model by
3 LSB (model_agreement), and the untrimmed channel offset without mismatch
rose from 0.47 to 2.92 mV. The extraction's mirrored pairs differed by up
to 1.2 fF, and by 0.6 to 0.7 fF from clk to integ and regen. A right-hand
device with one finger had its drain and source swapped, which swapped its
buses, and the full-width channel tracks gave mirrored nets different
neighbours. The right-hand devices are now drawn flipped with their buses
in the usual order, each mirrored pair shares one channel slot (p net on
the left half, n net on the right), and each cross-coupled pair crosses
twice on the axis, each net once on metal3 and once on metal4, between two
vdd tracks and away from clk. Every mirrored coupling now agrees within
0.05 fF. A scratch deck that bisects the trip point of the comparator
alone (12 decisions, inn at 0.55 V) gave +0.085 mV on the extraction
against +0.017 mV on the schematic (4.895 mV before), and the model bench
at typical measured 1.06 mV in the channel with the model agreement back at
1 LSB. The longer wiring moved the decision at 0.1 mV and slow_cold from
4.75 to 4.94 ns in the same scratch deck, close to the 5 ns of the plan.
The cell grew to 2142 um2.

An error in a layout script does not fail Magic, so the first builds could
extract a stale GDS. make now removes the old GDS before Magic runs, and a
script that stops leaves no layout for the next step.

4.8 Decision too late for the control's flops
---------------------------------------------

The constraints of the SAR control took dec as valid 11.0 ns after the
rising edge, from a decision of 4.4 ns on the schematic (section 4.5) plus
the clock gate and the dec buffer. The decision bench (``decision``) now
runs the drawn comparator behind the analog top's buf_4 and NOR clock gate,
with its dec buffer driving the control's slowest routed dec path (port
buffer, nand2, o21ai and mux into a dfrbpq_1 clocked through the tree's
two buf_4 stages), and the top plate and VCM each on 5.3 pF. A decision of
-1 mV sets the latch and the flop to 0, and one of +0.3 mV follows. Its
first run (commit 9adcc8d) gave dec valid 11.73 ns after the rising edge
at slow_cold and D 0.25 ns ahead of the flop's clock edge, under the slow
library's setup time and the setup uncertainty (0.4 ns together). A 0.1 mV
decision was lost there, and the netlist with every finger as extracted
lost the 0.3 mV decision too (D 0.05 ns ahead). The other corners left 2.5
to 4.6 ns.

The schematic comparator in the same bench was 1.45 ns faster. The table
below splits the time from the fall of clk_d to dec_d at slow_cold and
0.3 mV, read from the bench's waveforms.

.. list-table::
   :header-rows: 1

   * - Step
     - Schematic (ns)
     - Drawn (ns)
   * - NOR clock gate, clk_d to the comparator's clock
     - 0.34
     - 0.45
   * - integration, to the regeneration nodes' common level 10% down
     - 1.64
     - 2.13
   * - regeneration, to half of VDD between them
     - 1.67
     - 2.01
   * - inverters and output latch, to dec
     - 0.24
     - 0.67
   * - dec buffer
     - 0.15
     - 0.22

The drawing puts 32 fF of wiring on clk, 33 fF on tail, 24 fF on each
regeneration node and 22 fF on each output, where the output latch's
series pull-ups were 2 um wide. Each device group was resized in the merged
netlist of the extraction in turn, with the D lead at slow_cold as the
measure (0.25 ns before): the latch pairs at 1.5 times gained 0.03 ns, the
output latch at twice its size 0.21 ns, the set inverters at twice 0.09 ns,
the tail at 1.5 times 0.28 ns, a buf_8 after the NOR gate 0.56 ns, and the
integration capacitors at 72% 0.52 ns, the last at the cost of noise as
the square root of their size.

Three drawn attempts followed, each judged by the decision bench and by
the model bench at the four corners.

.. list-table::
   :header-rows: 1

   * - Attempt
     - D lead at slow_cold
     - model_agreement
   * - 1: tail 8 um, output latch and set inverters doubled, buf_8 after
       the NOR gate in the analog top
     - 1.31 ns
     - 2 LSB at fast_cold
   * - 2: tail 10 um, output latch and set inverters doubled
     - 0.87 ns
     - 2 LSB at typical, slow_hot and fast_cold
   * - 3: tail 8 um, output latch and set inverters doubled
     - 0.77 ns
     - 2 LSB at typical, slow_hot and slow_cold

The model's comparator offset moved by up to 1.27 mV from attempt to
attempt (0.011 mV at fast_cold in attempt 2, 1.28 mV before), while the
converter's own codes moved little. Section 4.9 gives the cause, which lay
in the benches. With it mended, attempt 2 met model_agreement at every
corner (1 LSB) and was kept, because it needs no change of the analog top
and leaves the comparator's clock edge as the model was measured with.

The comparator now has a 10 um tail in five fingers, series pull-ups of
4 um in two fingers and pull-downs of 2 um in its output latch, and set
inverters of 2 and 1 um. It passes DRC and LVS at 2228 um2. The decision
bench at slow_cold gives dec valid 11.11 ns after the rising edge and D
0.89 ns ahead of the flop's clock edge (0.66 ns with every finger as
extracted, and 0.62 ns for a 0.1 mV decision), and the constraints take
dec at 11.2 ns. The stock flow then routes the dec path with 0.41 ns of
setup slack at the slow library. The comparator's noise estimate at
slow_hot rose from 117 to 124 uV, because the larger tail shortens the
integration, and it is 152 uV at ff, 105 C and 3.6 V, a corner that the
core configuration gained with section 2.11. The clean-clone CI run of
9a48976 gave the same decision figures at every corner.

The merged netlist decides about 0.2 ns sooner than the one with every
finger as extracted. The kit's PSP model gives a device of ng fingers less
gate overlap capacitance than ng devices of one finger each: 2.74 fF
against 3.94 fF of cgsol for four fingers of 2 um at ss and -40 C, with
the same drain current. The benches keep the merged netlist, and the
decision rows hold on both.

4.9 Output latch at the operating point
---------------------------------------

The comparator's output latch holds its state while the comparator is in
reset. In the model's comparator deck and in the trim fixture, every
decision started from an operating point taken in reset, where the latch
sat at its balanced midpoint (0.66 V at fast_cold, 0.60 V in the trim
fixture's node set at typical). A node set does not move it from there.
During the decision it fell to one side and kicked the regeneration nodes
through the set inverters, by more than the offset that the decisions
measured. On attempt 2 of section 4.8 at fast_cold, the model's deck
decided high at +0.013 mV, low from +0.1 to +0.9 mV and high from +1.5 mV,
so the bisection settled at 0.011 mV. Started with the latch held at 0 or
at 1, the same deck flips between +0.3 and +0.6 mV, as does a copy that
has decided once before, and the converter's own first decision of a
conversion flipped between +0.32 and +0.82 mV of top plate against VCM.
Both decks now start the latch from a held 0 (``.ic``). The converter
decks start from the supplies at 0, where the comparator decides during
the power-up, so their latch was defined already. The model's comparator
offset is now 0.47 to 0.55 mV over the corners, and its codes agree with
the transistors' within 1 LSB (at typical they differ at one input of the
twelve), so the half LSB that section 12.1 put down to VCM came largely
from the latch.

5 Level shifter
===============

5.1 Current ratio at the weak crossing
--------------------------------------

With a 4 um pull-down the pull-down to pull-up current ratio at ss, -40 C,
VDD 1.08 V and VDDH 3.6 V was 2.35. A 9 um pull-down gives 3.26.

5.2 Fall time at slow_hot
-------------------------

An L = 1 um cross-coupled PMOS was too weak, and the fall at slow_hot took
1.77 ns. L = 0.7 um and balanced output inverters give 1.46 ns.

5.3 Delay on the extraction
---------------------------

The first drawing kept the schematic's sizes and gave 2.63 ns at slow_hot
on its extraction (1.39 ns on the schematic). About 15 fF of wiring sat on
node_a and node_b, mostly coupling to the outputs and to each other, which
swing the other way, and the rising node had only a 0.5/0.7 um PMOS to lift
it. The load could not be strengthened alone at a current ratio of 3.26.
Empty tracks and rails now separate node_a and node_b from the nets that
swing against them, and each gate bus of the output inverters runs beside
an output that moves with it. The pull-downs went to 18 um (8 fingers,
A A B B B B A A) and the loads to 1 um together, which keeps the ratio at
3.55 at ss, -40 C and 1.08/3.6 V, and the output NMOS to 3 um. The
extraction then gives 1.70 ns at slow_hot (core_shifter).

5.4 Thin-oxide devices in the kit's guard ring
----------------------------------------------

The sg13_lv inverter inside the generator's guard ring failed M1.b at the
top gate bar and M1.d at the bottom gate contact. Turning the bottom
contact off failed pSD.i and pSD.j instead. The ring is now drawn without
contacts on its top side (gtc 0), and the bottom contact gets a wider
Metal1 island.

6 Sampling switch
=================

6.1 On-resistance at slow_hot
-----------------------------

A 22 um NMOS switch had 158 Ohm at slow_hot, so Ron Ct was 0.65 ns. A 30 um
switch has 116 Ohm there.

6.2 Pedestal
------------

Without a dummy the pedestal was -28.7 mV. A half-size dummy on onb reached
only -14 mV, because onb rises before on falls and the driver refilled the
dummy's channel. An inverter inside the cell that delays the dummy gate,
and a dummy of two thirds of the switch (most of the switch charge goes to
the 4.25 pF array, not to the driver), give -2.0 to +2.5 mV over the
corners. A PMOS dummy added -2 mV and was removed, because the PMOS switch
is off over the whole range at slow_cold (its body sits at VDDH).

6.3 Systematic channel offset
-----------------------------

Over the 30 trim samples the untrimmed offset had a mean of about -3.8 mV,
which used up most of the trim span's negative side. A trim deck without
mismatch put the nominal channel offset at -2.72 mV at typical, made of a
switch pedestal of +3.44 mV at VCM, a driver offset of -0.52 mV, a
comparator offset of +0.27 mV and VCM 0.06 mV low. The dummy over-compensated
the switch charge. At 17.6 um the pedestal at 0.55 V is about +0.6 mV, which
cancels the other parts (17 um gave -0.11 mV and 15 um -2.49 mV in the same
deck).

6.4 Drawing the switch
----------------------

The first strap plates over the pass devices failed V1.b, M1.b and M2.e
(0.24 um beside a wide line). The via columns now line up with the strip
buses' vias and keep 0.15 um from the gate buses. Interleaving the dummy
with the pass NMOS needs one finger width, so the pass NMOS became 7
fingers of 4.4 um (30.8 um) beside the dummy's 4 fingers of 4.4 um. On
signoff's extraction with resistance the switch has 115.4 Ohm at slow_hot
and 1.0 V, 1.8 Ohm above its schematic (113.7 Ohm), so contacts and straps
take half of the margin that the wider pass device gave. A hand deck at
typical (an ideal 0.55 V on a, 4.1 pF on b) moved the pedestal by
-0.23 mV with the new pass width. That deck is not the set-up behind the
dummy's reason text (+0.6 mV at 0.55 V and typical), which was not measured
again. The resistance extraction ran through
signoff here, although an earlier note on the tools said that Magic
extracts capacitance only.


7 Converter
===========

7.1 Monitoring sequence that stopped the simulator
--------------------------------------------------

A monitoring sequence that moves the input as each track starts (0.25, 0.95
and 0.55 V, three conversions each, then in turn) was reported to stop at
typical with "Timestep too small" in cycle 15 of the seventh conversion,
where the comparator fired although no decision was read. The stop did not
come back on the landed design (commit 78aea54) in four forms of the sequence
at typical: input steps of 1 ns at each track start, of 100 ps at the sample
edge, of 10 ps at the clock edge, and 5 ns before the track, the first over nine
conversions and the others over twelve. Every form converted, with each level's codes
within 1 LSB (186, 951 and 514). A run that saved the comparator's nodes
over the sixth and seventh conversions showed a normal regeneration of 0.7
to 1.0 ns in every cycle, but also the two evaluations that no one reads:
cycle 14 decides the final residue (0.1 to 1 mV), and cycle 15 decides with
up to 0.4 V across its inputs while the bottom plates swing back to the
sampling code. The control now drives idle, which holds the comparator in
reset in those cycles and in track, in place of sample at the clock gate.

The same stop then came back on the drawn driver, in adc_ramp runs at
typical (2.657 us, the first decision of conversion 3), at the ramp crossing
ss, -40 C, 1.08/3.60 V (4.059 us) and at slow_cold in a whole CI run
(5.909 us). Each repeated exactly, and runs that saved the comparator's
nodes showed an ordinary regeneration there (318 mV of overdrive at typical,
regen_p at 0.57 V and falling at slow_cold), with nothing digital switching.
The step fell to an eighth of the smallest allowed (1.25e-21 s), so the
Newton iteration failed at every cut and no node was blamed. More
iterations per step (itl4 = 40), a larger minimum breakpoint and
second-order Gear changed nothing. A 1 TOhm shunt on every node, a longer
bridge delay on dec_d, and even another stop time or save list each let one
run through and made another fail, so they only moved the step history.
The array puts 1024 kit capacitors, each with 55 mOhm in series, on the top
plate, which gives a badly scaled matrix. With KLU in place of ngspice's
default sparse solver the three stops that were kept for repeating (the
typical ramp, the slow_cold ramp of the CI run, and a slow_cold variant with
a 100 ps bridge delay) all ran through, the slow_cold ramp with 0.63 LSB in
line with the other corners, and each run was faster. KLU is now set in the converter decks and the settle bench
(benches/solver.inc, included by converter.inc and settle). The noise decks
keep the default solver, because KLU breaks .noise, and so does the trim
fixture, because KLU cannot take the node set that starts each decision.
Each trim decision is a separate 12.5 ns run, and none had stopped then
(section 11.8 gives the one that stopped later). The sequence runs in CI as
the adc_sequence bench (row sequence_spread), since the CI time study of
section 11.9 in three runs side by side, one for each level.

8 Crossings
===========

The shortest bench of each block ran once outside CI at the crossings of the
specified ranges (signoff/crossings.toml), on the extracted driver and bias
with the other blocks as schematics, for the driver of section 2.11 and the
comparator of section 4.8. The loop ran in track at vin = 0.575 V and
0.15 V, startup with a 1 us ramp, and settle from 0.15 to 0.65 V with a
45 ns track. The table below gives the figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin at 0.575 V (deg)
     - DC gain at 0.575 and 0.15 V (dB)
     - Start-up (uA)
     - Settling (mV)
     - sample_h fall, sample_hb rise (ns)
   * - ff, 105 C, 1.08/3.00 V, bcs
     - 67.8
     - 85.8, 75.1
     - 15.5
     - 0.309
     - 1.02, 0.50
   * - ss, -40 C, 1.08/3.60 V, wcs
     - 71.6
     - 99.4, 93.3
     - 15.5
     - -0.048
     - 1.18, 0.81
   * - ss, 105 C, 1.08/3.00 V, bcs
     - 70.9
     - 92.1, 80.8
     - 15.4
     - -0.027
     - 1.46, 0.80
   * - ff, -40 C, 1.32/3.60 V, wcs
     - 67.6
     - 97.5, 91.7
     - 15.8
     - 0.909
     - 0.60, 0.30

The settling at ff, -40 C and wcs passives misses 0.5 mV. The same run gave
0.707 mV on the driver before section 2.11 and on the comparator before
section 4.8 (commit 8fd2ef7), so the miss is older than both, and the
driver of section 2.11 adds 0.2 mV to it. It is not mended in this work and
is listed in the README's open items. The earlier table of this section ran
the loop at 0.575 V only, where the fast and hot crossing gave 80.7 dB,
which is why the miss of section 2.11 at 0.15 V went unseen.

The whole converter on the ramp at ss, -40 C and 1.08/3.60 V, where the
phase level shifter's pull-down is weakest against its pull-up, ran once on
an earlier design (32 conversions, before the ramp was cut to 24, with the
default solver and a shunt that was later dropped, section 7.1): an INL of
0.61 LSB, a gain error of 6.1% and an offset of -86 LSB. It was not run
again for this table.

9 Over-range input
==================

VIN is not clamped, so an input above the range reaches the comparator's
sg13_lv input gates through the driver and the switch. The settle bench ran
once at typical with steps between 0.82 and 1.32 V (make overrange), on the
extracted driver and bias. Stepping up to 1.32 V, the top plate reached
1.348 V, which is the largest voltage across an sg13_lv gate (the comparator
input pair, gate to bulk), and its gate-to-source voltage reached 1.319 V.
Both lie under the 1.5 V rating. Stepping back from 1.32 to 0.82 V, the
sample 45 ns later was 0.048 mV from the settled one, so the next sample
recovers fully. The absolute maximum VIN is 1.32 V.

10 Trim over temperature
========================

The trim step at -40, 27 and 105 C is judged by no row, so it runs outside
CI (make trim-step, 30 mismatch samples at typical, extracted driver and
bias). Each sample bisects its untrimmed offset at code 16 and the offsets
at codes 15 and 17 at each temperature. The table below gives the spread
over the samples for the driver retuned for full-range steps (section
2.10).

.. list-table::
   :header-rows: 1

   * - Figure
     - -40 C
     - 27 C
     - 105 C
   * - untrimmed offset, mean (mV)
     - 0.94
     - 1.17
     - 1.46
   * - untrimmed offset, sigma (mV)
     - 5.63
     - 5.88
     - 6.08
   * - untrimmed offset, range (mV)
     - -9.3 to 14.6
     - -9.0 to 15.7
     - -8.6 to 16.7
   * - step, mean (mV)
     - 1.41
     - 1.41
     - 1.42
   * - step, range (mV)
     - 0.97 to 1.88
     - 0.97 to 1.85
     - 1.04 to 1.82

The step of each sample changes by 0.8% on average from -40 to 105 C
(-5.1 to +10.2%), and the untrimmed offset of each sample moves by -0.9 to
+2.2 mV over that span. Before the retune the step grew by 5% on average
(at most 15%), with a mean of 1.62 to 1.70 mV and an untrimmed sigma of
4.6 to 4.8 mV. The retuned pair runs at about twice the current density of
the trim pairs, which kept their 2 um fingers and 32 uA, so gm_aux/gm1
fell and the mean step is now 1.41 mV, below the 1.5 to 1.7 mV that the
plan sets. The trimmed offset (at most 0.77 mV at 27 C) and its drift (at
most 2.27 mV) still meet their rows. A longer middle divider resistor
(RDM) would bring the step back to 1.6 mV; it was not changed in this
landing. The steps of single samples spread well beyond the nominal step,
because each step is the difference of two mismatched auxiliary pairs.

10.1 Trimmed offset past 1.2 mV on one sample
---------------------------------------------

With the drawn comparator, switch and level shifter in place, sample 24 of
the trim bench stopped on code 16 with -1.336 mV left, against 1.2 mV. A
scratch run of the same sample that bisected the trip point at codes 13 to
17 gave 3.446, 2.280, 0.787, -1.317 and -2.810 mV, so its step at the carry
from code 15 to code 16 is 2.10 mV, against 1.17 to 1.49 mV at the others.
The search input sat half a nominal step (0.8 mV) above VCM, and code 15's
trip point lay within a bisection step of it, so the search took code 16.
The search stops on the first code whose trip point lies below the search
input, so it leaves an offset between the input's height minus the local
step and the input's height. The input now sits 1.0 mV above VCM, half of
the largest step seen, which bounds the residual to -1.1 to +1.0 mV for
steps up to 2.1 mV. The extractions hold other devices than the
schematics (merged fingers, in another order), so a fixed seed no longer
gives each device the draw it had, and the samples' untrimmed offsets
changed (-6.6 to +15.0 mV, mean +1.42 mV, against -8.9 to +15.6 mV), which
brought this sample to the carry.

11 Bench time
=============

11.1 Trim decisions in gmin stepping
------------------------------------

Each trim decision starts from a node set that one operating point per
sample writes. The set held every node, the 1086 inner nodes of the array's
unit capacitors among them, and the nodes that follow the trim code, at
their values for code 16. At any other code those nodes were held away from
their new levels, and 28 of the 35 operating points of a sample went through
gmin stepping (about 1000 Newton iterations). Each node set entry also slows
every Newton iteration (31 ms an iteration with the whole set against 1.2 ms
without one). The set now leaves out the inner capacitor nodes, which follow
their plates through 55 mOhm, and the trim-code nodes, so each operating
point takes 75 iterations without gmin stepping. Two samples at typical
(signoff sim, seeds 1 and 2) took 167 CPU-seconds against 208 before, with
the same codes and offsets, except that the 105 C offset of sample 1 ended
one bisection step (0.078 mV) lower.

11.2 Bias still settling in the settle bench
--------------------------------------------

A start from the operating point with the supplies up was tried in place of
the 2 us power-up of the settle and converter decks, to save its time. The
whole converter's operating point failed at typical (the co-simulated
control left its nodes undefined), and the settle bench's failed at -40 C at
some inputs with KLU, with or without node sets on the bias and the trim
divider, so the power-up stays. The runs showed that the bias is still
settling when the settle bench takes its first sample at slow_hot (nbias at
0.802 V at 1.9 us, 0.807 V at 2.05 us and 0.810 V at 2.49 us). The settling
error at slow_hot, 0.15 V falling step, was 0.3207 mV with the 2 us power-up
and 0.2998 mV with the first sample moved to 5 us, and 0.2998 mV from the
operating point where that converged. The bench figure therefore carries up
to about 0.03 mV from the power-up, in either direction depending on the
step. A larger step limit in the power-up (20 ns) saved 15% of the run but
moved the figures by up to 0.03 mV, so it was not kept.

11.3 CI with the model and its fault
------------------------------------

The clean-clone CI run of commit da3cf6e, the first with the model bench
and the CDAC fault, passed both sign-offs but took 61.7 minutes and 313
CPU-minutes. Every bench ran two to three times slower than alone: a model
run took 4.5 minutes alone, 13 to 18 minutes in the sign-off with eight or
more ngspice runs on the eight cores (the model and sine benches each start
a second run of their own), and 4 to 5 minutes in the fault run that came
after. The adc_ramp runs took 24 to 25 minutes each against 12 to 14 in
the run before, and adc_sine 49.6 minutes, which sets the wall time. The
benches were not shortened further in this run. Fewer concurrent runs, a
sine split into parallel parts and a cheaper start of the model's DC set
remain to be measured.

11.4 Operating points from the transient fallback
-------------------------------------------------

That run's sign-off noted that some runs of adc_ramp, settle, loop,
noise_driver and core_gain reached their operating point only through
ngspice's transient fallback. The settle and converter decks start with
the supplies at 0 V, so their power-up settles whatever the fallback
leaves. For the loop, each fallback run was compared with its twin that
converged directly: at fast_cold and 0.15 V the DC gain in hold (fallback)
and in track (direct) agree to 94.7085 dB, so the operating points are the
same.

The .ac and .noise benches now print the operating point that they
linearise about. The driver benches print op_vin_v, op_out_v and
op_offset_mv for the driver's input and output, and op_output_ua, the drain
current of the output stage's M7. M7 is found in the run's netlist by its
connections (gate on pbias, between out and VDDH), because the extraction
renames devices. noise_comparator prints op_regen_v and op_tail_ua of its
held copy, whose levels its sources set.

Direct Newton failed in every driver bench run. The runs in the table below
also failed gmin and source stepping and took the transient fallback. In a
loop run at typical, dynamic gmin stepping stalled at 2.1 uS and source
stepping at 1.6% of the supplies. A node set from the fallback's own
solution let Newton converge directly, and bisecting that set showed that
two driver nodes, fold_b and za (the folding node and the gate of the
self-biased cascode in the PMOS load), were enough. Node sets 0.15 to
0.5 V away from their values were not, and the values follow the device
sizes. In hold the top plate also floats, so only leakage set its level.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs that fell back
   * - loop
     - 1.0 V in track and hold at every corner, hold at 0.15 V at typical,
       slow_cold and fast_cold, hold at 0.575 V at typical (12 of 24)
   * - noise_driver
     - 1.0 V at typical, slow_cold and fast_cold (3 of 16)
   * - core_gain
     - 1.0 V at typical, slow_cold and fast_cold (3 of 12)
   * - noise_comparator
     - none

Each driver bench now first finds the operating point in track at 0.575 V,
which converges at every corner, copies nine driver nodes into the start
parameters of driver_start.inc and resets, so that its own operating point
starts from them, with the input pair's tail moved by the input. The node
set is computed in each run, so it moves with a resize of the driver. In
the loop bench an inductor of 1 TH from out to top holds the top plate at
the output's level at DC and is open over the sweep. No run of the four
benches falls back any more (loop, noise_driver and noise_comparator at
the four corners, core_gain in the core configuration). At 0.15 V the loop
and core_gain operating points still go through dynamic gmin stepping,
which completes, and the others converge directly. Phase margin, DC
gain and unity-gain frequency moved by at most 0.004 deg, 0.003 dB and
0.035 MHz, and of the noise figures only the top decade's share moved, by
4e-6 %. The operating points agree
within the Newton tolerance (0.1 mV at 1 V).

The lookup first named the script and the netlist in the backquoted
command itself, which ngspice lowers with the rest of the line. The
clean-clone CI run of dfd12b3, in a folder whose name held capitals, then
voided every loop, noise and model run with "no such device or model
name", while the runs in lower-case folders had passed. The two paths now
pass through case-keeping variables (setcs), which the command reads.

The table below gives the CPU time of each bench at the four corners, with
two runs side by side.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Before (CPU-s)
     - After (CPU-s)
   * - loop
     - 24
     - 115.9
     - 59.0
   * - noise_driver
     - 16
     - 122.5
     - 32.1
   * - core_gain
     - 12
     - 29.3
     - 18.6
   * - noise_comparator
     - 4
     - 7.6
     - 6.5

11.5 Simulator stop in the settling sweep
-----------------------------------------

make settling-sweep stopped with "timestep too small" at slow_hot in the
falling 0.85 V step (1.0 to 0.15 V), in a comparator decision of the hold
after the first sample, with KLU as in every settle run. Section 11.8 gives
the cause and the fix. The sweep now has every point, and its plot fails
on a point without a figure.

11.6 CI time, bench by bench
----------------------------

Each bench was timed alone (signoff sim, with the bench's own runs side
by side where it has several): one adc_ramp run at typical 6.5 CPU-minutes
(24 conversions of about 13 s and a 2 us power-up of 12 s); the 30 trim
samples 38 CPU-minutes in 5.2 minutes (61 s a sample alone, of which about
2 s a decision); the eight settle runs at slow_hot 6.0 CPU-minutes (45 s a
run, about a third of its time points in the power-up); one model run at
typical 4.6 minutes, 236 s of it in the DC set run. Eight copies of one
converter run side by side took 55 CPU-seconds each against 48 alone, and
sixteen copies 71 to 73, so the runs pay about 15% for sharing the eight
cores and about 50% more once twice as many runs as cores share them. The
da3cf6e run had up to twenty runs at once while the model benches started
their block simulations and the adc_sine bench its logic run.

The CI run of 10f4568 converted the model's DC set in four runs side by
side (the range ends beside the block simulations, then one run for each
transition): 32.7 minutes and 197 CPU-minutes, with 121 s of time stolen by
the host over the whole run. It failed model_agreement at slow_hot by 2 LSB,
because the run of the range ends stepped from 0.15 to 0.99 V between two
conversions, which the set's ascending order had avoided, and with it the
CDAC fault, which needs that row to pass without the fault. The sign-off
reruns the fault's model bench two corners at a time, and there one run
waited 4 minutes on its pipe: the bench read its runs' output one after
another, and a run that had written 64 KiB stopped until its turn came. The
spec runs took 23.0 minutes, set by adc_sine (one run of 22.8 minutes).

Changes: the command benches' runs write their own logs (ngspice -o), so
no run waits for its reader; the DC set converts in three runs side by
side, the ascending set cut before the second and third transitions, the
model converting the same three lists (1 LSB at slow_hot, 131 s and 324
CPU-seconds against 274 s alone before); the sine record converts in two
halves side by side, the second from 7 us with a lead-in conversion of
sample 31, and the logic power run follows them instead of running beside
them.

An operating-point start of the DC set was tried again: d_cosim sets every
output to zero when it starts, so the operating point has the switch open
and every bit low. It converged at typical, with the same twelve codes as
the 7 us power-up, and failed at slow_cold and fast_cold (gmin and source
stepping failed, with and without KLU). With the control's outputs replaced
by sources at their reset levels the slow_cold point converged, so the
zero outputs are the cause. It was not kept.

The clean-clone CI run of 31872b2 with these changes passed both
sign-offs in 28.6 minutes and 187 CPU-minutes (11162 s user, 59 s system;
234 s stolen by the host). Its spec runs took 21.8 minutes and the faults
5.9, the CDAC fault's four model runs 2.4 to 3.3 minutes each. Every
figure of the run of da3cf6e came out the same, the sine's SNDR (57.91 dB)
and power (2.0196 mW) from the two halves among them, and model_agreement
is 1 LSB at every corner. The runs still met up to fifteen ngspice runs on
the eight cores in the first minutes. The clean-clone run of 47fcb43,
whose benches build the same decks through one procedure
(runs::converter_deck), gave the same table of figures in 28.1 minutes
and 187.5 CPU-minutes.

11.7 Merged array units
-----------------------

Every converter bench carried the array's 1025 units, each a cap_cmim
subcircuit with its own 55 mOhm resistor and inner node. The converter
configuration now simulates a copy in which the units of each bit are one
instance with m = 2^k (``make units``, ``scripts/merge_units.tcl``), while
the array bench keeps every unit. ngspice honours m on the kit's
subcircuit: a deck at typical gave 2495.36 fF and 0.107 mOhm for m = 512,
the same as 512 instances, and 512 times one unit. The merged units keep
each unit's area and perimeter, but they share one mismatch draw, so a bit
varies as one unit does. The array bench on the merged copy gave up to
7.9 LSB of DNL over its 30 samples, so no row that draws the array's
mismatch at a switching code may use it. The trim bench holds the array at
its sampling code, where the first decision compares VIN with VCM.

The model bench at typical measured the same bit weights on both netlists
(within 0.0002 LSB) and the same attenuation (0.94035). One adc_ramp run at
typical took 430 CPU-seconds with every unit and 434 with the merged copy,
with the same codes, so the merge saves nothing there, and one settle run
(0.15 to 0.65 V, 45 ns) 42.3 and 36.9 CPU-seconds, with the same figures.
Both were measured on a shared host, so they vary by about 10%.

11.8 Simulator stop in a comparator decision
--------------------------------------------

The falling full-range step of the settle bench (1.0 to 0.15 V, 45 ns
track) at slow_hot stopped ngspice at 2.10769 us with "Timestep too small"
and "trouble with node vref", 1.4 ns into the first comparator decision
after the sample. It stopped at the same time point with the former 1.6 um
array on every unit and on a copy of it merged by m, and it ran through
with the 1.75 um array in both forms (1.419 mV). The number of units and
their 55 mOhm resistors are therefore not the cause. It is the stop that
section 11.5 records in the settling sweep.

In that decision the latch regenerated with a time constant of about
85 ps, and the step control had let the step grow to 119 ps. From the last
good point, steps of 30, 60 and 90 ps converged (each forced by a
breakpoint, with the waveform unchanged up to that point), while the step
that ngspice chose, between 110 and 140 ps, did not. For a step near or
above 1.5 time constants, the second-order Gear step of a growing mode has
no solution near the last point, so Newton diverged, and the kit's PSP
models limit no step. With ngdebug set, ngspice then reported the VCM divider's rppd
resistors beyond their vmax of 9.9e9 V, a zero pivot at the internal node
of XRdiv18 in KLU's refactorization, and a NaN solution, of which vref is
the first node in order. Every shorter retry started from that iterate and
failed again, down to the minimum step of 1e-20 s. The latch nodes carry a
few fF, whose charge lies below chgtol, so the truncation test let the long
step through early in the decision.

The settle bench now includes latch_step.inc, a voltage-controlled copy of
the latch's differential voltage on 1 pF. It loads no node, and from 10 mV
on its charge is large enough for the relative truncation test, which holds
each step of a regeneration to about a third of the time constant (48 ps at
most in the decision above). No tolerance changed. One adc_ramp run at typical took 9.5% more time
points with it (71143 against 64944) and 501 against 434 CPU-seconds, with
the same codes, so it was first left out of the converter decks. The trim
bench with the retuned driver of section 2.10 then stopped in sample 26 at
typical, in the same way ("trouble with node vref" 1.2 ns into a
decision, default solver), so the trim fixture includes it as well, and
sample 26 then ran through (a trimmed offset of -0.26 mV, 78 CPU-seconds).
The converter decks (adc_ramp, adc_sine, adc_sequence and the model's DC
set) include it too. A CI run without it there gave a transistor sine of
58.605 dB against 58.238 dB with it, the same design and input, so the
long regeneration steps also move decisions near a threshold, and the
short steps are the more accurate figure.

The runs below show the stop and the fix, all at the falling 45 ns step at
slow_hot unless the row says otherwise.

.. list-table::
   :header-rows: 1

   * - Run
     - Array
     - Result
   * - before the fix
     - 1.6 um, every unit and merged
     - stop at 2.10769 us
   * - before the fix
     - 1.75 um, every unit and merged
     - through, 1.419 mV
   * - before the fix, default sparse solver
     - 1.6 um, every unit
     - through
   * - with latch_step.inc
     - 1.6 um, every unit and merged
     - through, 1.730 mV
   * - with latch_step.inc, 0.15 to 1.0 V and back, 45 and 50 ns, four corners
     - 1.75 um, merged (16 runs)
     - every run through
   * - with latch_step.inc, 0.15 to 1.0 V and back, 45 and 50 ns, four corners
     - 1.75 um, every unit (16 runs)
     - every run through, within 0.02 mV of the merged copy
   * - make settling-sweep, typical and slow_hot
     - 1.75 um, merged (24 runs)
     - every point present

The falling and rising 45 ns runs at slow_hot took 46.3 and 43.7
CPU-seconds with the fix against 49.8 and 45.4 before, with the same
figures. Other runs shared the host, so these times vary by about 10%, and
the count of time points is the firmer measure: 6845 and 6856 against 6669
and 6662, or 2.8% more.

11.9 CI time with the full-range rows
-------------------------------------

The rows settling_full_range and phase_margin_60 add 16 settle runs (the
loop runs are shared with phase_margin), and the core configuration the
array bench. Two clean-clone CI runs with the retuned driver passed both
sign-offs but sat at the limits of CI: 30.2 minutes and 200.0 CPU-minutes
with the latch step control in every deck where the comparator decides,
and 30.7 minutes and 204.2 CPU-minutes with it left out of the converter
decks, so the two differ by less than the spread between runs, and the
control stays in every deck (section 11.8). The settle
runs took 32 to 37 CPU-minutes against 21.7 before, the trim samples 48 to
50 CPU-minutes, and the spec runs 23.9 to 24.4 minutes, of which the last
2.5 minutes are the sequence run alone. The faults took 5.2 minutes, the
array fault's four model runs two at a time.

The trim bench then left out the step from the trimmed code to its
neighbour at 27 C, a figure that no row judges, which took five of the 32
decisions of each sample. make trim-step measures the step at 27 C as at
-40 and 105 C over the same 30 samples.

The sequence's one run was the last that the sign-off started, and it ran
alone for its last 2.8 minutes. It now converts each level in a run of its
own, side by side: the second and third levels first convert the previous
level once as a lead-in, which is left out, so that each level's first
conversion follows the same input at the same time as in one run, and
each run idles from the supplies' rise until its lead-in. It gave the same
nine codes as the one run (183, 947 and 511, three each) at typical. A shorter time step cap in the
synthesized control's power run was also tried (1 ns in place of 0.1 ns):
it moved the control's current by 0.05% but saved only 74 of 313
CPU-seconds, so it was not kept.

The driver benches' node set (section 11.4) reaches tail, the fold nodes,
the mirror nodes and vcn, so the layout script labels them on metal as it
does hi, lo and o1, because under a layout fault only labelled nets can be
reached. The labels left the merged extraction unchanged (compared line by
line), and DRC and LVS passed again; the CI run below predates them.

The clean-clone CI run of dad5543 with these changes passed the macro's
sign-off (the core's ends open on the blocks not drawn yet) in 28.7
minutes and 198.7 CPU-minutes. Its spec runs took 22.1 minutes, the
sequence's three runs 94 s, and the faults 5.2 minutes.

11.10 CI time with the drawn sampling path
-----------------------------------------

The drawn comparator, level shifter and switch add three small core
benches, two core faults and three more cells to DRC, LVS and the layout
rules. Their extractions cost the macro's converter decks almost nothing:
the ramp deck at typical, run to 3 us (power-up and four conversions),
took 74,985 Newton iterations with all three extracted and 74,838 with all
three from their schematics.

The settle, ramp and converter decks ran their quiet power-up and every
idle stretch before the first conversion at the 1 ns default largest step.
A 20 ns largest step leaves the steps to the truncation error. At typical
the settle run took 24,531 iterations against 29,309, and its error moved
from 0.1010 to 0.1007 mV. The model bench at typical gave the same DC-set
codes and the same printed figures, and its three DC-set runs ended after
100, 135 and 157 s against 171, 201 and 247 s.

The first clean-clone CI run of this landing (1ffc176) took 49.0 minutes
and 323.7 CPU-minutes and failed only offset_trimmed (section 10.1). The
host ran much slower than in the run of dad5543. The settle deck of
0395d34 at typical, timed alone on one core, took 58 and 64 s, and eight
copies at once took 72 to 78 s each, while the same bench's runs took 39
to 50 s on eight loaded cores in the run of dad5543. This factor of about
1.6 accounts for the rise from 198.7 CPU-minutes, so the run's length on
this host does not measure a change of the design. The last run, of
6e2a1a6, took 44.7 minutes and 307.2 CPU-minutes. The clean-clone run of
9a48976, with the decision bench and the core configuration's two fast and
hot corners, took 30.4 minutes and 211.8 CPU-minutes (section 7 of the
README), and the runs of its five longest benches were 30 to 36% shorter
than in the run of 6e2a1a6.

12 Model
========

12.1 VCM still settling in the converter decks
----------------------------------------------

The first model runs agreed with the transistors within 1 LSB at typical,
slow_hot and slow_cold, but by 2 LSB at fast_cold, where the model's codes
read about 1 LSB above the transistors' over the whole DC set. A run that
saved VCM showed it 1.5 mV above its operating point at the first sample
(2.05 us) and still 0.3 mV above it at the last (4.25 us). The supplies'
rise kicks VCM through the comparator's input devices, and VCM relaxes
behind 250 kOhm and 4 pF. In every conversion VCM also falls by about
1.1 mV over the ten decisions and comes back during the next track. The
model bench now starts the transistors' DC set at 7 us, where VCM at the
samples lies 0.8 to 0.2 mV above its operating point, and the largest code
difference at fast_cold fell to 1 LSB. The model's transitions still lie
about half an LSB below the transistors', because the model takes VCM from
the operating point, without the decisions' kick. The ramp, sine and
sequence benches keep the 2 us start, so their first conversions carry the
same VCM error (up to 1.5 mV), which makes their INL and SNDR figures
pessimistic.
