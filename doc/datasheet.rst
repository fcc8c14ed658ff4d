=======================================
rivet-sampler 10-bit, 5 MS/s SAR ADC
=======================================

1 Description
=============

rivet-sampler is a 10-bit, 5 MS/s successive-approximation ADC hard macro on
IHP SG13G2 with its own unity-gain input driver. It serves the monitoring
channel of an optical-link transceiver, where laser bias, received power and
die temperature share one converter.

The driver is a two-stage Miller op-amp with a PMOS input pair, a
folded-cascode first stage and a common-source output stage. A triode MOS in
series with the compensation capacitor sets the zero, and its gate follows a
replica of the output device, so the zero tracks gm6 over corners. The
cascode gate of the first stage stands on another replica of the output
device, so the folding nodes follow the first stage's output level down at
fast and hot corners. A 5-bit
offset trim acts on the first-stage load through binary-weighted auxiliary
pairs. The driver samples onto the top plate of a binary-weighted array of
1024 cap_cmim units through an sg13_hv transmission gate. A StrongARM
comparator compares the top plate with VCM = 0.55 VREF, and a synchronous
SAR control in SystemVerilog runs the conversion. The driver, its bias and
the switch run from VDDH on sg13_hv devices. The array, the comparator and
the control run from VDD on sg13_lv devices.

The block diagram is shown below. Every analog block in it except the
array is drawn, and every figure of section 6 simulates their extracted
layouts (section 11).

::

              VDDH (sg13_hv)                              VDD (sg13_lv)
           +------+  pbias,nbias  +------------------+
           | bias |-------------->| driver           |  trim_h[4:0]  +------------------+
           +------+               | two-stage Miller |<--------------| level_shifter x5 |<-- TRIM[4:0]
    VIN ------------------------->|inp   out|--+     |               +------------------+
                                  |inn <-----+ |     |
                                  +------------------+
                                               | out          sample_h, sample_hb
                                       +---------------+   +---------------+
                                       | sample_switch |<--| level_shifter |<-- sample
                                       +---------------+   +---------------+
                                               | top
                 VREF --+--------------+-------+-----------------+
                        |  cdac        | top plate      vcm      |
                        |  1024 Cu     +------> comparator <-----+ (9:11 rppd divider)
                        |  bit[9:0] <------+        | NOR(CLK, idle)
                        +--------------+   |        v dec
                                        +---------------------------+
                               CLK ---->| sar_ctrl (SystemVerilog)  |--> DOUT[9:0], VALID
                              RST_N --->|                           |
                                        +---------------------------+

2 Pins
======

The macro's pins are listed in the table below. The logic pins switch
between VSS and VDD.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Type
     - Function
   * - VDDH
     - supply
     - driver, bias, sampling switch and level shifters
   * - VDD
     - supply
     - array drivers, comparator, SAR control and interface cells
   * - VSS
     - ground
     - common ground
   * - VREF
     - analog input
     - reference, 1.000 V, which also sets VCM through a 9:11 divider
   * - VIN
     - analog input
     - converter input
   * - CLK
     - input
     - conversion clock, 16 cycles a conversion
   * - RST_N
     - input
     - asynchronous reset, active low
   * - TRIM[4:0]
     - input
     - offset trim code, offset binary with 16 as the nominal zero
   * - DOUT[9:0]
     - output
     - conversion result
   * - VALID
     - output
     - high for one cycle when DOUT is loaded

3 Operating conditions
======================

The macro is specified over the conditions in the table below. The sign-off
corners reach both ends of each range (section 6).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDH
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - VREF
     -
     - 1.000
     -
     - V
   * - VIN, specified range
     - 0.15
     -
     - 1.0
     - V
   * - CLK frequency
     -
     - 80
     -
     - MHz
   * - conversion rate
     -
     - 5
     -
     - MS/s
   * - temperature
     - -40
     -
     - 105
     - C

The benches drive VREF through 10 Ohm and VIN through 1 kOhm, and every
figure of this datasheet assumes those source impedances. The array's
bottom plates draw their charge from VREF in every decision, so a reference
with a higher impedance must hold a local decoupling capacitor large enough
to keep its droop under a tenth of an LSB.

4 Absolute maximum ratings
==========================

VIN is not clamped, because a clamp on the sampling node would add
nonlinear capacitance and leakage. The rating in the table below comes from
one settle run at typical that stepped the input from 0.82 to 1.32 V and
back (make overrange, extracted driver and bias).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Rating
     - Basis
   * - VIN
     - 1.32 V
     - the top plate reached 1.348 V, the largest voltage across an sg13_lv
       gate (the comparator's input pair, gate to bulk), under its 1.5 V
       rating. The sample after the step back was 0.048 mV from its
       settled value.

5 Timing
========

A conversion takes 16 cycles of CLK, so an 80 MHz clock gives 5 MS/s. The
control changes state on the rising edge, and the comparator evaluates while
CLK is low, so the array settles during the high half. The cycles are given
in the table below.

.. list-table::
   :header-rows: 1

   * - Cycles
     - Phase
     - Duration
   * - 0 to 3
     - track, the switch closed and the bottom plates at code 512
     - 50 ns
   * - 4 to 13
     - one decision a cycle, bit 9 first
     - 10 x 12.5 ns
   * - 14
     - DOUT loaded, VALID high
     - 12.5 ns
   * - 15
     - bottom plates back to code 512, the top plate returns to the last sample
     - 12.5 ns

RST_N low holds the control in cycle 15 with the switch closed, and the
first rising edge of CLK with RST_N high starts cycle 0. The comparator is
clocked only in cycles 4 to 13.

Each decision must reach the control's flops before the next rising edge.
The table below gives a decision of 0.3 mV, after one of the other sign,
from the extracted comparator through its clock gate and dec buffer into
the control's slowest routed dec path and its flop, all on transistors
(decision bench, CI run of section 6). The control's timing constraints
take dec as valid 11.2 ns after the rising edge, the slowest corner
rounded up.

.. list-table::
   :header-rows: 1

   * - Corner
     - dec valid after the rising edge
     - D ahead of the flop's clock edge
   * - typical
     - 8.03 ns
     - 4.16 ns
   * - slow_hot
     - 8.99 ns
     - 3.01 ns
   * - slow_cold
     - 11.11 ns
     - 0.89 ns
   * - fast_cold
     - 7.43 ns
     - 4.87 ns

VCM comes from a divider of VREF with 250 kOhm behind 4 pF, so it needs
about 10 us after VREF appears to come within 0.1 mV. The supplies' rise
also kicks VCM through the comparator's input devices. The first valid
conversion can therefore start 10 us after VREF and the supplies are up.

6 Performance
=============

Every figure below comes from one run of ``.ci/run`` on a clean clone of
commit 9a48976 (``signoff run signoff/rivet.toml`` and ``signoff run
signoff/core.toml``), except the trim step, which make trim-step measured
with the present driver before the comparator was resized.
The bias, driver, level shifters, switch and comparator are simulated from
their extracted layouts (capacitance only, parallel fingers merged), and
the array and the interface cells from their schematics with junction
areas, the array with the rest of the top plate's 0.2 pF wiring budget. Rows marked model
come from the real-number model of section 9, whose parameters the same run
measured on those netlists at the same corner. Noise figures are estimates
from .noise, because ngspice has no periodic noise analysis.

The corners are typical (tt, 1.20/3.30 V, 27 C), slow_hot (ss, 1.08/3.00 V,
105 C, wcs passives), slow_cold (ss, 1.08/3.00 V, -40 C, wcs passives) and
fast_cold (ff, 1.32/3.60 V, -40 C, bcs passives). The rows on the drawn
blocks alone (section 11) also run at ff and 105 C with bcs passives at
1.08/3.00 V and 1.32/3.60 V. The table gives each row of the specification
with its worst value over the corners and points that the row names.

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 26 12

   * - Row
     - Limit
     - Worst
     - Where
     - Source
   * - driver settling, 0.5 V step, 45 ns
     - within +-0.5 mV
     - 0.274 mV
     - slow_hot, 1.0 to 0.5 V
     - extracted
   * - settling at 10 MS/s (stretch), 22.5 ns
     - within +-0.5 mV
     - 10.13 mV, missed
     - slow_hot, 0.5 to 1.0 V
     - extracted
   * - settling of a full-range step, 45 and 50 ns (beyond the specification)
     - within +-0.5 mV
     - 0.358 mV
     - slow_hot, 0.15 to 1.0 V, 45 ns
     - extracted
   * - phase margin, track and hold
     - at least 55 deg (60 deg beyond the specification)
     - 61.6 deg
     - fast_cold, track, 1.0 V
     - extracted
   * - open-loop DC gain
     - at least 66 dB
     - 83.7 dB (74.1 dB on the drawn driver alone at ff, 105 C, 3.6 V)
     - slow_hot, 0.15 V
     - extracted
   * - bias start-up, current 10 us after VDDH
     - at least 5 uA
     - 11.1 uA
     - slow_hot, 1 us ramp
     - extracted
   * - offset after trim, 30 samples
     - within +-1.2 mV
     - 0.87 mV (-0.35 to +0.87)
     - typical, 27 C
     - extracted
   * - offset before trim, 30 samples (reported)
     - none
     - -9.98 to +10.54 mV, mean +0.44 mV
     - typical, 27 C
     - extracted
   * - drift of the trimmed offset, -40 to 105 C
     - at most 3.5 mV
     - 1.95 mV
     - typical
     - extracted
   * - SNDR, -2 dBFS near 1 MHz
     - at least 56 dB
     - 58.5 dB (58.5 to 59.2)
     - slow_hot
     - model
   * - SNDR (stretch)
     - at least 58 dB
     - 58.5 dB
     - slow_hot
     - model
   * - model agreement on the DC set
     - at most 1 LSB
     - 1 LSB
     - every corner
     - model and transistors
   * - transistor sine, 64 samples, noiseless
     - at least 54 dB
     - 58.5 dB
     - typical
     - transistors
   * - INL over a slow ramp, 24 conversions
     - at most 2 LSB
     - 0.65 LSB
     - typical
     - transistors
   * - power, both supplies at 5 MS/s
     - at most 3.5 mW
     - 3.00 mW
     - typical
     - transistors
   * - SAR control, self-checking bench
     - 0 failures
     - 0 in 4707 checks
     - no corner
     - model, Verilator
   * - SAR control, outputs unknown after reset
     - 0
     - 0
     - no corner
     - Icarus
   * - SAR control, stock OpenROAD flow
     - 0 violations, slack at least 0
     - 0, setup 0.368/0.819 ns, hold 0.281/0.149 ns (slow/fast)
     - 80 MHz, 5% derate
     - routed layout

The power splits into 2.89 mW from VDDH (driver, bias and level shifters),
0.05 mW from VDD for the analog side (comparator, array drivers and
interface cells) and 0.07 mW for the synthesized control on kit cells.

The project adds rows of its own, given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 16 20 34

   * - Row
     - Limit
     - Worst
     - Where
   * - code spread of a monitoring sequence
     - at most 1 LSB
     - 1 LSB
     - typical, 0.25, 0.95 and 0.55 V, three conversions each
   * - top plate quiet at the end of a long track
     - at most 1 mV
     - 0.50 mV peak to peak
     - fast_cold, 1.0 V
   * - driver noise sampled on the array
     - at most 160 uV
     - 143 uV
     - slow_hot, 0.575 V
   * - comparator input noise
     - at most 210 uV
     - 124 uV
     - slow_hot
   * - a 0.3 mV decision taken by the control's flop
     - taken
     - taken
     - every corner
   * - that decision at the flop's D ahead of its clock edge
     - at least 0.4 ns
     - 0.89 ns
     - slow_cold
   * - noise above 10 GHz
     - at most 1%
     - 0.13%
     - fast_cold
   * - rppd noise present
     - 0.95 to 1.05
     - 1.0009
     - fast_cold
   * - trim step at 27 C (reported, make trim-step, before the comparator was resized)
     - none
     - 1.07 to 2.18 mV, mean 1.41 mV
     - typical, 30 samples
   * - LU.b and wide-metal spacing on the drawn GDS
     - 0
     - 0
     - every drawn block

7 Transfer function
===================

The top plate samples VIN while the bottom plates sit at code 512, and the
parasitic capacitance on the top plate attenuates the steps of the bottom
plates by a = Ct/(Ct + Cp), where Ct is the array of 1024 units. Cp is
0.301 to 0.312 pF over the top plate's range at the four corners (the
0.2 pF budget of the top-plate wiring and its shield, of which the drawn
switch and comparator take 27 fF, and device capacitance of the switch and
the comparator that moves with the top-plate voltage), so a is 0.938 at
fast_cold, 0.943 at typical and 0.947 at the slow corners (core_cdac). The conversion window reaches 1.0 V while a
is at least 0.9. VCM sits at 0.55 VREF, so the
conversion window covers the whole input range with margin at both ends.
The transfer therefore has a gain error and an offset that a system must
calibrate, and neither affects SNDR or best-fit INL. The table gives them
from the ramp of 24 conversions from 0.15 to 1.0 V, as the code against the
ideal line code = 1024 VIN / VREF, and from the model's own 24-point ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain error (ramp)
     - Offset at VIN = 0 (ramp)
     - Gain error (model)
     - Offset (model)
   * - typical
     - 6.43%
     - -88.9 LSB
     - 6.31%
     - -88.3 LSB
   * - slow_hot
     - 5.92%
     - -85.8 LSB
     - 5.70%
     - -84.4 LSB
   * - slow_cold
     - 5.85%
     - -84.7 LSB
     - 5.86%
     - -84.8 LSB
   * - fast_cold
     - 7.07%
     - -92.6 LSB
     - 6.91%
     - -92.0 LSB

The input-referred LSB is therefore about 0.92 mV. VIN = 0.15 V converts to
codes 72 to 78 and VIN = 1.0 V to 999 to 1004 over the corners. The first
conversions after power-up read VCM up to 1.5 mV high (section 5).

7.1 Array matching
------------------

Bit k of the array is made of 2^k units of 1.75 x 1.75 um (4.87 fF, of
which 0.28 fF is edge capacitance), so the edge term scales with the
weight and every unit carries its own mismatch. The kit gives a cap_cmim a
sigma of 1%/sqrt(area in um2), 0.57% for the unit. Because the array is
binary without redundancy, every code whose lowest zero bit is k has the
same step, C_k less the sum of the lower bits, and the DNL takes only ten
values. The step at bit k involves 2^(k+1) - 1 units, so its sigma is
sqrt(2^(k+1) - 1) times that of one unit: 0.183 LSB at the MSB, 0.129 LSB
at bit 8 and 0.091 LSB at bit 7.

The yield per part that follows from this mismatch is given below.

.. list-table::
   :header-rows: 1

   * - Criterion
     - Margin at the MSB
     - Loss per part
     - Yield per part
   * - no missing code (DNL above -1 LSB at every transition)
     - 5.5 sigma
     - 2e-8, from the MSB
     - above 99.9999%
   * - DNL within +-0.5 LSB
     - 2.7 sigma
     - 0.63% (0.62% MSB, 0.011% bit 8)
     - 99.4%

The array bench draws this mismatch on every unit. Over its 30 samples at
typical the largest DNL magnitude was 0.334 LSB, and the sample sigma at
the MSB transition 0.151 LSB. A fixed set of 30 parts meets 0.5 LSB with a
probability of 83%. Holding 0.5 LSB at three sigma would need a unit of
1.92 um and an array of about 6 pF, above the specified size of about 4 pF
(up to about 5 pF). The figures cover random unit mismatch only, because
gradients and the wiring of each bottom plate are not known before the
array is drawn.

8 Offset trim
=============

The channel offset (driver, comparator, VCM divider and switch pedestal) is
trimmed once at test, at 27 C, by a 5-bit code on TRIM[4:0]. The code acts
on the driver's first-stage load through five binary-weighted auxiliary
pairs driven from a divider of VREF, so the step (1.41 mV on average and
1.10 to 2.09 mV over the samples at 27 C) changes by under 1% on average
from -40 to 105 C. Raising
the code lowers the channel's trip point. The tester takes the steps below.

1. Hold the array at mid-scale and apply VIN = VCM + 1.0 mV, half of the
   largest step seen over the samples at 27 C.
2. Search, from the MSB down, for the smallest code at which the
   comparator decides that the input lies above its trip point.
3. Store the code. It leaves an offset between 1.0 mV less the local step
   and 1.0 mV, so within -1.1 to +1.0 mV for steps up to 2.1 mV.

Over 30 mismatch samples the untrimmed offset spans -9.98 to +10.54 mV with
a mean of +0.44 mV, and the trimmed offset -0.35 to +0.87 mV (the trim
histogram in section 10). With the 27 C code, the trimmed offset of each
sample moves by at most 1.95 mV from -40 to 105 C. The step is measured
outside CI (make trim-step, design notes section 10).

9 Model and noise
=================

The real-number model in ``model/`` converts with the real SAR control and
three blocks whose parameters the model bench measures at each corner: the
held top-plate voltage against VIN after a long track with the
closed-loop time constant and slew rate of one settling step, the charge on
the floating top plate with each bit's capacitance and the top plate's
capacitance against voltage from steps with the switch open, and the
comparator's offset. The noise terms in the table are estimates from .noise
and enter the model as fixed-seed Gaussian draws, the sampled term once per
sample, the comparator's once per decision and the VCM divider's once per
conversion.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sampled noise
     - Comparator noise
     - VCM noise
     - Comparator offset
     - Model SNDR
   * - typical
     - 135 uV
     - 110 uV
     - 32 uV
     - +0.49 mV
     - 58.8 dB
   * - slow_hot
     - 145 uV
     - 124 uV
     - 34 uV
     - +0.52 mV
     - 58.5 dB
   * - slow_cold
     - 112 uV
     - 75 uV
     - 27 uV
     - +0.55 mV
     - 59.2 dB
   * - fast_cold
     - 127 uV
     - 102 uV
     - 30 uV
     - +0.47 mV
     - 58.9 dB

The model converts a 4096-sample coherent sine (819 cycles, 0.99976 MHz, at
-2 dBFS of the 1.0 V span around 0.575 V) for its SNDR, and it converts the
DC set, which the transistors convert in the same bench: 0.15, 0.99 and
1.0 V and three inputs a quarter LSB apart around each of the model's
transitions at 1/4, 1/2 and 3/4 of the scale. The transistors convert the
set in three runs side by side (0.15 V with the inputs around the first
transition, those around the second, and those around the third with 0.99
and 1.0 V), each from its own power-up, and the model converts the same
three lists, each from its own reset. The codes agree
within 1 LSB at every corner, and at typical they differ at one input of
the twelve.

10 Typical curves
=================

The curves below are drawn by ``make plots`` (``scripts/plots.tcl`` with
gnuplot) from the runs of the CI run of section 6, except the settling
against step size, which comes from ``make settling-sweep`` (two
``signoff sim`` runs of the settle bench on the same design).

Settling at slow_hot, top plate during the track after a 0.5 V rising step
(extracted blocks, schematic array):

.. image:: settling_waveform.png

Settling error 45 ns after steps from 0.1 to 0.85 V from 0.15 V, rising
and falling, at typical and slow_hot (extracted blocks, schematic array). The 0.85 V steps
span the whole input range, as a multiplexed monitor meets them at every
track start.

.. image:: settling_step.png

Loop gain and phase of the unity-gain driver at typical, 0.575 V, in track
and hold (extracted driver):

.. image:: loop_gain.png

Transfer and deviation from the best-fit line of the 24-conversion ramp at
every corner (transistors):

.. image:: ramp_transfer.png

.. image:: ramp_inl.png

Spectrum of the model's 4096-sample sine at slow_hot:

.. image:: model_spectrum.png

Untrimmed and trimmed offset over the 30 mismatch samples at typical:

.. image:: trim_histogram.png

11 Layout
=========

Every analog block except the array is drawn by a Magic Tcl script that
places the kit's device generators. The driver's input pair is a 2-D
common centroid and its trim pairs a common centroid in their own well.
The comparator's input pair is a 2-D common centroid, and its latch, reset
and capacitor pairs are mirrored about the cell's axis. The switch's
charge dummy is interleaved with the pass NMOS, and one level-shifter cell
serves the sample phase and the five trim bits. Every block passes the
kit's DRC and matches its schematic in LVS. The array is not drawn yet.
The table gives the drawn blocks and their own rows, from ``signoff run
signoff/core.toml`` in the same CI run, at the four corners of section 6
and at ff and 105 C with bcs passives at 1.08/3.00 V and 1.32/3.60 V. The switch's row is judged on an
extraction with resistance, the others on extractions with capacitance
only. No block has an N+ area beyond 20 um of a substrate tie (LU.b) or a
gap under the wide-metal space, as a script of the project's own measures
on the GDS.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Row
   * - driver
     - 278.4 x 133.7 um
     - open-loop DC gain with the drawn bias at 0.15, 0.575 and 1.0 V, at least 66 dB: 74.1 dB at ff, 105 C, 3.6 V, 0.15 V (83.7 dB at slow_hot)
   * - bias
     - 75.3 x 64.0 um
     - current 10 us after VDDH with the drawn driver as load, 1 and 100 us ramps, at least 5 uA: 11.1 uA at slow_hot, 1 us
   * - comparator
     - 53.3 x 41.8 um
     - input-referred noise from .noise at the integration operating point, at most 250 uV rms: 152 uV at ff, 105 C, 3.6 V (124 uV at slow_hot)
   * - level_shifter
     - 36.0 x 15.4 um
     - larger of the two delays into the switch's gates, at most 2 ns: 1.70 ns at slow_hot
   * - sample_switch
     - 27.2 x 10.6 um
     - on-resistance at 0.15, 0.575 and 1.0 V, at most 120 Ohm: 115.4 Ohm at slow_hot, 1.0 V (extracted with resistance)

.. image:: driver_layout.png

.. image:: bias_layout.png

.. image:: comparator_layout.png

.. image:: level_shifter_layout.png

.. image:: sample_switch_layout.png
