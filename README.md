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
comparator compares the top plate with VCM = 0.55 VREF.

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
                    |  bit[9:0] <------+        | NOR(CLK, sample)
                    +--------------+   |        v dec
                                    +---------------------------+
                           CLK ---->| sar_ctrl (SystemVerilog)  |--> DOUT[9:0], VALID
                          RST_N --->|                           |
                                    +---------------------------+
```

## 2 Results

The table below gives each figure of the specification with the run that
made it. Every figure comes from the schematic (xschem netlists with junction
areas and estimated wire loads); nothing is drawn or extracted yet, and the
real-number model does not exist yet.

RESULTS_TABLE

## 3 Set-up and use

The macro needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`),
ngspice with XSPICE and OSDI, xschem, Verilator, Yosys, Tcl with tcllib, and
`signoff`, the project's sign-off tool. Only a `signoff run` whose last line
reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing
item is listed in `signoff/pending`.

The two commands below do all the set-up themselves (netlists from xschem,
the Verilator library for d_cosim, the synthesized control on kit cells).

| Command | What it does |
|---|---|
| `make conversion` | builds everything and runs the whole converter on a slow ramp at the typical corner (`signoff sim signoff/rivet.toml adc_ramp --corner typical`) |
| `make test` | builds everything and runs the tcltest suite |

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does: it
installs the packages, runs `make test`, runs `signoff run
signoff/rivet.toml` and prints `signoff/pending`.

## 4 Sources

The sources are laid out as follows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: a device list (`*.cell`) per cell and the schematic that `gen_schematic.tcl` writes from it |
| `spice/` | hand-written upper levels: `channel.spice`, `rivet_analog.spice` |
| `rtl/` | SAR control in SystemVerilog and its one-vector d_cosim wrapper |
| `benches/` | ngspice decks and the fixtures that command benches include |
| `scripts/` | command benches, post scripts and the Tcl measurement library |
| `tests/` | tcltest suite, its cases and the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review findings and design notes |

## 5 Bench CPU time

The table below gives the CPU time of one run of each bench, measured with
`signoff sim` on this machine while other runs shared its cores, so the
figures are upper estimates.

CPU_TABLE

## 6 Open items

What is not met or not built yet stands in `signoff/pending`, one row each
with its reason, and CI prints that list after the sign-off. The design
notes (`doc/design_notes.rst`) keep each design failure met so far with its
cause and fix, and `doc/design_review.rst` keeps the findings of the design
reviews with the run that covers each.
