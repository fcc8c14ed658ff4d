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

The table below gives each row of the specification with its worst value
over the corners and points that the row names. The figures come from one
`.ci/run` on a clean clone of this repository on 2026-12-25 (`signoff run
signoff/rivet.toml`, verdict SIGNOFF OPEN) and are all simulated on the
schematic, that is xschem netlists with junction areas and estimated wire
loads. None comes from the model, which does not exist yet, or from an
extracted layout, since nothing is drawn yet.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| settling | within +-0.5 mV | 0.288 mV | slow_hot, 0.65 to 0.15 V |
| settling_10msps (stretch) | within +-0.5 mV | 11.8 mV, missed | slow_hot, 0.15 to 0.65 V |
| phase_margin | at least 55 deg | 59.0 deg | fast_cold, track, 0.575 V |
| dc_gain | at least 66 dB | 88.4 dB | slow_hot, track, 0.15 V |
| startup | at least 5 uA | 11.8 uA | slow_hot, 1 us ramp |
| offset_trimmed | within +-1.2 mV | -0.89 mV | typical, 30 samples |
| offset_untrimmed (reported) | none | -13.2 to +10.3 mV | typical, 30 samples |
| offset_drift | at most 3.5 mV | 1.56 mV | typical, 30 samples |
| conversion_sine | at least 54 dB | 58.1 dB | typical |
| conversion_ramp | at most 2 LSB | 1.14 LSB | typical |
| power | at most 3.5 mW | 2.18 mW | typical |
| track_quiet (own row) | at most 1 mV | 0.61 mV | fast_cold, 0.5 to 1.0 V |
| sndr, sndr_58, model_agreement | 56 dB, 58 dB, 1 LSB | not measured | the model is not built |
| logic_bench, logic_reset, flow rows | see the limits | not measured | not built |

The power splits into 2.08 mW from VDDH (driver, bias, level shifters),
0.04 mW from VDD for the analog side (comparator, array drivers, interface
cells) and 0.06 mW for the synthesized control on kit cells over two
conversions. The ramp puts the transfer at 6.2 to 7.4% gain error and an
offset of -84 to -90 LSB (input referred, at VIN = 0) over the corners, from the top-plate attenuation
and VCM = 0.55 VREF. The driver's trim step, measured per sample through the
channel, lies between 1.07 and 1.94 mV at 27 C.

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

The table below gives the time of one run of each bench in that CI run,
each run on one thread with all 8 cores busy.

| Bench | Runs | Time of one run |
|---|---|---|
| loop | 24 | 4 to 9 s |
| startup | 8 | 9 to 10 s |
| settle | 32 | 53 to 64 s |
| trim | 30 | 250 to 292 s |
| adc_ramp | 4 | 12.5 to 13.7 min |
| adc_sine | 1 | 24 min (the converter; the control on kit cells runs alongside in about 6 min) |

The whole sign-off took 40 minutes on 8 cores, of which the trim samples and
the adc_sine run make most.

## 6 Open items

What is not met or not built yet stands in `signoff/pending`, one row each
with its reason, and CI prints that list after the sign-off. The design
notes (`doc/design_notes.rst`) keep each design failure met so far with its
cause and fix, and `doc/design_review.rst` keeps the findings of the design
reviews with the run that covers each.
