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
control holds it in reset otherwise). The driver, with its trim, and the
bias are drawn, and every bench simulates their extracted netlists.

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

@@RESULTS@@

## 3 Absolute maximum ratings

VIN is not clamped, because a clamp on the sampling node would add
nonlinear capacitance and leakage. The absolute maximum VIN is 1.32 V. A
settle run at typical that stepped the input to 1.32 V and back (make
overrange, extracted driver and bias) put at most 1.35 V across an sg13_lv
gate (the comparator's input pair, gate to bulk), under its 1.5 V rating,
and the sample after the step back to 0.82 V was 0.048 mV from its settled
value.

## 4 Layout

The driver with its trim pairs, divider and decoupling, and the bias, are
drawn by short Magic Tcl scripts (`layout/driver.tcl`, `layout/bias.tcl`)
that place the kit's own device generators and wire them. Both pass the
kit's DRC and match their schematics in signoff's LVS, and both are
extracted with capacitance only. Magic writes every finger as a device of
its own, so `make extracted` merges parallel fingers into whole devices
(`scripts/merge_fingers.tcl`, which keeps every extracted capacitor) before
the benches simulate them. A script of the project's own
(`scripts/layout_rules.py`) measures LU.b and the wide-metal spacing on
both GDS files. The pictures below are written by `make layout-png`.

| Block | Area | Picture |
|---|---|---|
| driver | 230.0 x 135.9 um (31215 um2) | `doc/driver_layout.png` |
| bias | 75.5 x 63.9 um (4818 um2) | `doc/bias_layout.png` |

![driver](doc/driver_layout.png)

![bias](doc/bias_layout.png)

## 5 Set-up and use

The macro needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`),
ngspice with XSPICE and OSDI, xschem, Magic, Verilator, Yosys, Tcl with
tcllib, a Python with KLayout's module (`$PYTHON_EXE`, default
`/opt/eda/bin/python3`), and `signoff`, the project's sign-off tool. Only a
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
`signoff/rivet.toml` (the macro, kind models) and `signoff/core.toml` (the
drawn driver and bias, kind analog), and prints `signoff/pending`. Three
targets run outside CI, and the design notes record their results.

| Target | What it does |
|---|---|
| `make crossings` | the shortest bench of each block at the crossings of the specified ranges (`signoff/crossings.toml`), and the ramp at ss, -40 C, 1.08/3.60 V |
| `make overrange` | the settle bench with steps to and from 1.32 V |
| `make trim-step` | the trim step at -40, 27 and 105 C over the 30 mismatch samples |

## 6 Sources

The sources are laid out as follows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: a device list (`*.cell`) per cell and the schematic that `gen_schematic.tcl` writes from it |
| `spice/` | hand-written upper levels: `channel.spice`, `rivet_analog.spice` |
| `layout/` | Magic Tcl scripts of the drawn blocks and the EXTBlock step for rppd |
| `rtl/` | SAR control in SystemVerilog and its one-vector d_cosim wrapper |
| `benches/` | ngspice decks and the fixtures that command benches include |
| `scripts/` | command benches, post scripts, the finger merge, the layout rule script and the Tcl measurement library |
| `tests/` | tcltest suite, its cases, the GDS case generator and the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | design review findings, design notes and the layout pictures |

@@CPU@@

## 8 Open items

What is not met or not built yet stands in `signoff/pending`, one row each
with its reason, and CI prints that list after the sign-off. The model, the
logic's bench, reset test and flow, their faults and the datasheet are not
built yet. The design notes (`doc/design_notes.rst`) keep each design
failure met so far with its cause and fix, and `doc/design_review.rst`
keeps the findings of the design reviews with the run that covers each.
