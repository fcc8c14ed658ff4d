# rivet-sampler

rivet-sampler is a 10-bit, 5 MS/s successive-approximation ADC hard macro on
IHP SG13G2 with its own unity-gain input driver. It serves the monitoring
channel of an optical-link transceiver, where laser bias, received power and
die temperature share one converter. The driver and the sampling switch run
from VDDH (3.0 to 3.6 V, sg13_hv devices), the CDAC, comparator and SAR
control from VDD (1.08 to 1.32 V, sg13_lv devices), over -40 to 105 C. Full
scale is 0 to 1.0 V from a bench reference (VREF), and the driver's specified
input range is 0.15 to 1.0 V.

## 1 Block diagram

The signal path is shown below. Sampling is on the CDAC top plate, and the
comparator compares the top plate with VCM = 0.55 VREF. The comparator is
clocked only in the ten decision cycles of each conversion (idle from the
control holds it in reset otherwise). Every block of the diagram except
the array and the SAR control is drawn: the bias, the driver with its
trim, the level shifter (one cell in six places), the sampling switch and
the comparator. Every bench simulates their extracted netlists, and the
array from its schematic.

```
          VDDH (sg13_hv)                              VDD (sg13_lv)
       +------+  pbias,nbias  +------------------+
       | bias |-------------->| driver           |  trim_h[4:0]  +------------------+
       +------+               | two-stage Miller |<--------------| level_shifter x5 |<-- TRIM[4:0]
VIN --[1 kOhm]--------------->|inp   out|--+     |               +------------------+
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
```

## 2 Results

Every row of the specification and both rows beyond it are met, and the
macro's sign-off ends in `SIGNOFF PASS`. The core configuration ends in
`SIGNOFF OPEN`, with only the array's rows open until it is drawn
(section 8). The figures come from one `.ci/run` on a clean clone of commit
9a48976 on 2026-12-26 (`signoff run signoff/rivet.toml` and `signoff run
signoff/core.toml`). The bias, driver, level shifters, switch and
comparator are simulated from their extracted layouts (capacitance only,
parallel fingers merged), and the array from its schematic with junction
areas and the rest of the top plate's 0.2 pF wiring budget (173 fF beside
the switch's and comparator's drawn wiring), its units merged by m in the
converter benches. The core row of the switch is judged on an extraction
with resistance. Rows marked model come from the real-number model, whose
parameters the same run measured on those netlists at each corner. The
noise figures are estimates from .noise. The datasheet
(`doc/datasheet.rst`) gives the same figures with their curves.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| settling | within +-0.5 mV | 0.274 mV | slow_hot, 1.0 to 0.5 V | extracted |
| settling_10msps (stretch) | within +-0.5 mV | 10.13 mV, missed | slow_hot, 0.5 to 1.0 V, 22.5 ns | extracted |
| settling_full_range | within +-0.5 mV | 0.358 mV | slow_hot, 0.15 to 1.0 V, 45 ns | extracted |
| phase_margin | at least 55 deg | 61.6 deg | fast_cold, track, 1.0 V | extracted |
| phase_margin_60 | at least 60 deg | 61.6 deg | fast_cold, track, 1.0 V | extracted |
| dc_gain | at least 66 dB | 83.7 dB | slow_hot, track, 0.15 V | extracted |
| startup | at least 5 uA | 11.1 uA | slow_hot, 1 us ramp | extracted |
| offset_trimmed | within +-1.2 mV | 0.87 mV (-0.35 to +0.87) | typical, 30 samples | extracted |
| offset_untrimmed (reported) | none | -9.98 to +10.54 mV, mean +0.44 mV | typical, 30 samples | extracted |
| offset_drift | at most 3.5 mV | 1.95 mV | typical, 30 samples | extracted |
| sndr | at least 56 dB | 58.5 dB (58.5 to 59.2) | slow_hot | model |
| sndr_58 (stretch) | at least 58 dB | 58.5 dB | slow_hot | model |
| model_agreement | at most 1 LSB | 1 LSB | every corner | model and transistors |
| conversion_sine | at least 54 dB | 58.5 dB | typical | transistors |
| conversion_ramp | at most 2 LSB | 0.65 LSB | typical | transistors |
| power | at most 3.5 mW | 3.00 mW | typical | transistors |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknown bits | no corner | Verilator, Icarus |
| flow_routing | 0 violations | 0 | stock OpenROAD flow | routed layout |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 0.368 ns, 0.281 ns | slow library, 5% derate | routed layout |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 0.819 ns, 0.149 ns | fast library, 5% derate | routed layout |
| driver_gain (core) | at least 66 dB | 74.1 dB | fast_hot_high, 0.15 V | extracted |
| bias_startup (core) | at least 5 uA | 11.1 uA | slow_hot, 1 us ramp | extracted |
| shifter_delay (core) | at most 2 ns | 1.70 ns | slow_hot | extracted |
| switch_ron (core) | at most 120 Ohm | 115.4 Ohm | slow_hot, 1.0 V | extracted with resistance |
| comparator_noise_drawn (core) | at most 250 uV | 152 uV | fast_hot_high | extracted |
| cdac_dnl (core, open) | at most 0.5 LSB | 0.334 LSB | typical, 30 samples | schematic, every unit |
| cdac_attenuation (own, core, open) | at least 0.91 | 0.938 | fast_hot_low | schematic array, drawn switch and comparator |
| sequence_spread (own) | at most 1 LSB | 1 LSB | typical | transistors |
| track_quiet (own) | at most 1 mV | 0.50 mV | fast_cold, 0.5 to 1.0 V | extracted |
| driver_noise (own) | at most 160 uV | 143 uV | slow_hot, 0.575 V | extracted |
| comparator_noise (own) | at most 210 uV | 124 uV | slow_hot | extracted |
| decision_taken (own) | at least 1 | 1 | every corner, 0.3 mV | extracted comparator, kit cells |
| decision_setup (own) | at least 0.4 ns | 0.89 ns | slow_cold, 0.3 mV | extracted comparator, kit cells |
| noise_band, resistor_noise (own) | at most 1 %, 0.95 to 1.05 | 0.13 %, 1.0009 | fast_cold | extracted |
| latchup_reach, wide_metal_space (own, core) | 0 | 0, 0 | drawn GDS | layout |

The power splits into 2.89 mW from VDDH (driver, bias, level shifters),
0.05 mW from VDD for the analog side and 0.07 mW for the synthesized
control on kit cells. The ramp puts the transfer at 5.8 to 7.1% gain error
and an offset of -85 to -93 LSB (input referred, at VIN = 0) over the
corners, from the top-plate attenuation and VCM = 0.55 VREF, and the model
gives 5.7 to 6.9% and -84 to -91 LSB. The model's noise terms at slow_hot
are 145 uV sampled on the array, 124 uV at the comparator and 34 uV from
the VCM divider. The core configuration adds two corners to the four of
the macro, fast_hot_low (ff, 1.08/3.00 V, 105 C, bcs passives) and
fast_hot_high (ff, 1.32/3.60 V, 105 C, bcs passives), where the driver's
gain at 0.15 V out is least. Outside CI, make trim-step gave a mean trim
step of 1.41 mV at -40, 27 and 105 C (1.07 to 2.18 mV over the 30 samples)
with the present driver, before the comparator was resized and the trim
fixture's output latch was held. The trim search of the CI run left -0.35
to +0.87 mV with its input 1.0 mV above VCM (design notes 10.1).

## 3 Absolute maximum ratings

VIN is not clamped, because a clamp on the sampling node would add
nonlinear capacitance and leakage. The absolute maximum VIN is 1.32 V. A
settle run at typical that stepped the input to 1.32 V and back (make
overrange, extracted driver and bias) put at most 1.35 V across an sg13_lv
gate (the comparator's input pair, gate to bulk), under its 1.5 V rating,
and the sample after the step back to 0.82 V was 0.048 mV from its settled
value.

## 4 Layout

The bias, the driver with its trim pairs, divider and decoupling, the
level shifter, the sampling switch and the comparator are drawn by short
Magic Tcl scripts (`layout/*.tcl`, with the drawing procedures that they
share in `layout/devices.tcl`) that place the kit's own device generators
and wire them. Every one passes the kit's DRC and matches its schematic in
signoff's LVS. The benches simulate them extracted with capacitance only,
and the switch's row in the core configuration is judged on signoff's own
extraction with resistance, because contact and strap resistance add to
its on-resistance. The comparator's input pair is a two-dimensional common
centroid, its latch, reset and capacitor pairs are mirrored about the
cell's axis, and the switch's charge dummy is interleaved with the pass
NMOS. Magic writes every finger as a device of
its own, so `make extracted` merges parallel fingers into whole devices
(`scripts/merge_fingers.tcl`, which keeps every extracted capacitor) before
the benches simulate them. A script of the project's own
(`scripts/layout_rules.py`) measures LU.b and the wide-metal spacing on
every drawn GDS. The pictures below are written by `make layout-png`.

| Block | Area | Picture |
|---|---|---|
| driver | 278.4 x 133.7 um (37237 um2) | `doc/driver_layout.png` |
| bias | 75.3 x 64.0 um (4818 um2) | `doc/bias_layout.png` |
| comparator | 53.3 x 41.8 um (2228 um2) | `doc/comparator_layout.png` |
| level_shifter | 36.0 x 15.4 um (554 um2) | `doc/level_shifter_layout.png` |
| sample_switch | 27.2 x 10.6 um (289 um2) | `doc/sample_switch_layout.png` |

![driver](doc/driver_layout.png)

![bias](doc/bias_layout.png)

![comparator](doc/comparator_layout.png)

![level shifter](doc/level_shifter_layout.png)

![sampling switch](doc/sample_switch_layout.png)

The SAR control is placed and routed by the stock OpenROAD flow
(OpenROAD-flow-scripts, ihp-sg13g2 platform) at 80 MHz, as about 150 cells
on a die of 109.6 by 109.6 um. The flow repairs timing at the slow and the
fast library together and stops after detailed routing. The flow bench
then extracts the routed block with the flow's rules and times it with
OpenSTA at each corner alone, with a 5% derate. The port delays follow the
comparator, which is clocked from the same clk net. dec is valid 11.2 ns
after the rising edge, the slowest corner of the decision bench (slow_cold,
a 0.3 mV decision) rounded up, and the array's plates must switch within
1.5 ns of the edge. The worst setup path at the slow corner is a plate
output.

## 5 Set-up and use

The macro needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`),
ngspice with XSPICE and OSDI, xschem, Magic, Verilator, Icarus Verilog 13,
Yosys, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, default
`/opt/orfs/flow`), Tcl with tcllib, a Python with KLayout's module
(`$PYTHON_EXE`, default `/opt/eda/bin/python3`), and `signoff`, the
project's sign-off tool. Only a
`signoff run` whose last line reads `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.
The build uses `signoff extract` to take the drawn blocks' netlists from
Magic.

The two commands below do all the set-up themselves (netlists from xschem,
the GDS from the layout scripts and their merged extraction, the Verilator
library for d_cosim, the synthesized control on kit cells).

| Command | What it does |
|---|---|
| `make conversion` | builds everything and runs the whole converter on a slow ramp at the typical corner (`signoff sim signoff/rivet.toml adc_ramp --corner typical`) |
| `make test` | builds everything and runs the tcltest suite |

`make signoff` runs the whole sign-off of the macro, and `.ci/run` does what
CI does: it installs the packages, runs `make test`, runs `signoff run` on
`signoff/rivet.toml` (the macro, kind models) and `signoff/core.toml` (kind analog: one
row on each drawn block, and the array's rows on its schematic), and
prints `signoff/pending`. The
targets below run outside CI, and the design notes or the datasheet record
their results.

| Target | What it does |
|---|---|
| `make crossings` | the shortest bench of each block at the crossings of the specified ranges (`signoff/crossings.toml`), and the ramp at ss, -40 C, 1.08/3.60 V |
| `make overrange` | the settle bench with steps to and from 1.32 V |
| `make trim-step` | the trim step at -40, 27 and 105 C over the 30 mismatch samples |
| `make settling-sweep` | the settle bench at typical and slow_hot with steps of 0.1 to 0.85 V, for the datasheet |
| `make flow` | the flow bench once into `build/flow`, as sign-off runs it |
| `make plots` | the datasheet's curves from a whole sign-off and the sweep (gnuplot from Debian's package, installed by the target) |

## 6 Sources

The sources are laid out as follows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: a device list (`*.cell`) per cell and the schematic that `gen_schematic.tcl` writes from it, or for the driver, the comparator, the level shifter and the switch a drawing (`*.draw`) that `draw_schematic.tcl` turns into a wired schematic |
| `spice/` | hand-written upper levels: `channel.spice`, `rivet_analog.spice` |
| `layout/` | Magic Tcl scripts of the drawn blocks, their shared drawing procedures and the EXTBlock step for rppd |
| `rtl/` | SAR control in SystemVerilog and its one-vector d_cosim wrapper |
| `flow/` | OpenROAD flow configuration and SDC of the SAR control |
| `model/` | real-number model of the converter around the unchanged SAR control, its runner, the logic testbench and the reset test |
| `benches/` | ngspice decks, among them the model's block decks (`model_channel.sp`, `model_cap.sp`, `model_comparator.sp`, each run alone by `signoff sim signoff/rivet.toml model_channel` and so on), and the fixtures and control includes that decks and command benches share |
| `scripts/` | command benches, post scripts, the finger merge, the merge of the array's units, the layout rule script and the Tcl measurement library |
| `tests/` | tcltest suite, its cases, the GDS case generator and the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet with its curves, design review findings, design notes and the layout pictures |

## 7 Bench CPU time

The table below gives the time of the runs of each bench in the CI run of
section 2, taken from the file times of each run's folder, so each time
runs from the run's start to its end and includes any wait for a core.
Each ngspice run uses one thread. signoff runs eight runs at once; the
model bench runs its block simulations and then its three DC-set runs side
by side, the adc_sine bench its two halves, and the adc_sequence bench its
three levels, so more runs than cores share the eight cores at times,
which makes those runs longer.

| Bench | Runs | Time of one run | Sum over the runs |
|---|---|---|---|
| trim | 30 | 82 to 151 s | 51.2 min |
| adc_ramp | 4 | 11.5 to 13.3 min | 48.6 min |
| settle | 48 | 37 to 57 s | 34.3 min |
| adc_sine | 1 | 22.7 min (two halves side by side for 16.5 min, then the control on kit cells for 6.1 min) | 22.7 min |
| model | 4 | 194 to 305 s | 17.6 min |
| adc_sequence | 1 | 1.8 min (three levels side by side) | 1.8 min |
| startup | 8 | 10 to 12 s | 1.4 min |
| flow | 1 | 1.2 min | 1.2 min |
| loop | 24 | 2 to 5 s | 1.1 min |
| noise_driver, noise_comparator | 20 | 2 to 4 s | 0.9 min |
| decision | 4 | 5 to 7 s | 0.4 min |
| logic | 1 | under 1 s | 0.0 min |
| faults: array driver (model, 4 corners, two at a time) | 4 | up to 153 s | 9.8 min |
| faults: start-up, logic | 9 | up to 11 s | 1.2 min |
| core configuration, six corners | 1 sign-off | 36 s (218 CPU-s), its three faults included | 0.6 min |
| total of the runs | | | 192.8 min |

`.ci/run` took 30.4 minutes and 211.8 CPU-minutes in all (its own
`/usr/bin/time`: 12634 s user and 75 s system), against the 30 minutes
and 200 CPU-minutes that CI may use, so both limits are missed, by 1% and
6%. The previous landing's run of 6e2a1a6 took 44.7 minutes and 307.2
CPU-minutes on a host that ran about 1.6 times slower (design notes
11.10), and the run of dad5543 before it 28.7 minutes and 198.7
CPU-minutes. This landing adds the decision bench (0.4 min) and two
corners to the core configuration. Further savings that keep every
figure's accuracy were not sought in this landing, so the time limits stay
open (section 8).

## 8 Open items

What is not met yet stands in `signoff/pending`, one row each with its
reason, and CI prints that list after the sign-off. Every row of the
macro's specification is met. CI did not keep within its 30 minutes and
200 CPU-minutes on the host of the last run (section 7).
The core configuration holds one row on each drawn block and the array's
two rows. The array's rows (cdac_dnl, and cdac_attenuation of the
project's own) are met on its schematic by the array bench
(`benches/core_cdac.sp`) and stay on the list until the array is drawn,
so the core's sign-off ends in `SIGNOFF OPEN` while they are listed.
These findings stay open, the first in `signoff/pending` and the others without a row:

- The last CI run took 30.4 minutes and 211.8 CPU-minutes, against 30
  minutes and 200 CPU-minutes (section 7). It stands in `signoff/pending`
  as the project's own row ci_time.
- The rising full-range step at slow_hot meets its row but not the
  settling budget's slew, overshoot and time-constant terms (design notes
  2.10).
- The trim step averages 1.41 mV, below the 1.5 to 1.7 mV that the plan
  sets (design notes 10).
- The benches simulate the extractions with their parallel fingers
  merged, on which the kit's model gives less gate overlap capacitance.
  The comparator with every finger as extracted decides about 0.2 ns
  later, and the decision rows hold on both (design notes 4.8).
- At the crossing ff, -40 C, 1.32/3.60 V with wcs passives, a 0.5 V
  rising step from 0.15 V settles to 0.909 mV at 45 ns, above 0.5 mV (settle
  bench, run once outside CI). It was 0.707 mV before the driver's cascode
  bias changed, so the miss is older than that change (design notes 8).
- The comparator's drawn noise row does not catch the integration
  capacitors left out of the cell (design notes 4.6).
- The charge dummy's reason text (a pedestal of +0.6 mV at 0.55 V) was not
  measured again after the pass NMOS grew to 30.8 um (design notes 6.4).

The design notes (`doc/design_notes.rst`) keep each design
failure met so far with its cause and fix, and `doc/design_review.rst`
keeps the findings of the design reviews with the run that covers each.
