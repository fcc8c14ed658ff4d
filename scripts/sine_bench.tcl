# ============================================================================
# sine_bench.tcl   converter sine, SNDR and supply power
# ============================================================================

set root [pwd]
source [file join $root scripts lib spectrum.tcl]
source [file join $root scripts lib conversions.tcl]
source [file join $root scripts lib runs.tcl]

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
# 64 samples hold 13 cycles at 5 MS/s (1.015625 MHz). The sine sits at
# -2 dBFS of the 1.0 V span around 0.575 V.

set samples      64
set cycles       13
set rate         5e6
set frequency    [expr {$cycles * $rate / $samples}]
set amplitude    [expr {0.5 * pow(10.0, -2.0 / 20.0)}]
set first_sample 2.05e-6
set window_start 2e-6
set window_end   [expr {$window_start + $samples / $rate}]
set stop         [expr {$window_end + 100e-9}]
set vdd          $env(SIGNOFF_VDD)
set vddh         $env(SIGNOFF_VDDH)

# ----------------------------------------------------------------------------
# Converter on transistors, control co-simulated
# ----------------------------------------------------------------------------

set deck [runs::deck "adc_sine.sp   converter on a -2 dBFS sine" $vdd $vddh [list \
    "vin_sine vin_source 0 sin(0.575 $amplitude $frequency 0 0 0)" \
    [runs::include benches/converter.inc] \
    [runs::include spice/channel.spice] \
    [runs::include spice/rivet_analog.spice] \
    [runs::include_kit_cells] \
    ".model control d_cosim simulation=\"[file join $root build logic sar_ctrl_cosim.so]\" delay=250p" \
    ".control" \
    "set num_threads=1" \
    "save v(vin_source) v(sample_d) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) i(vvddh) i(vvdd)" \
    "tran 1n $stop" \
    [runs::power_measures $window_start $window_end] \
    [runs::conversion_loop $samples] \
    ".endc" \
] ]
set converter_run [runs::start adc_sine $deck]

# ----------------------------------------------------------------------------
# Synthesized control on kit cells, two conversions, run alongside
# ----------------------------------------------------------------------------

set logic_end [expr {100e-9 + 32 * 12.5e-9}]
set deck [runs::deck "sar_power.sp   synthesized control on kit cells" $vdd $vddh [list \
    [runs::include benches/logic_power.inc] \
    [runs::include build/logic/sar_ctrl_cells.spice] \
    [runs::include_kit_cells] \
    ".control" \
    "set num_threads=1" \
    "save i(vvddh) i(vvdd)" \
    "tran 0.1n [expr {$logic_end + 10e-9}]" \
    [runs::power_measures 100e-9 $logic_end] \
    ".endc" \
] ]
set logic_run [runs::start sar_power $deck]
runs::finish $converter_run
runs::finish $logic_run

set records [conversions::read [file join $env(SIGNOFF_DIR) adc_sine.log] $samples $first_sample [expr {1.0 / $rate}]]
set sndr [spectrum::sndr_db [dict get $records codes] $cycles]
lassign [runs::power_read [file join $env(SIGNOFF_DIR) adc_sine.log] $vdd $vddh] power_vddh power_vdd
lassign [runs::power_read [file join $env(SIGNOFF_DIR) sar_power.log] $vdd $vddh] - power_logic

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

puts [format "sndr_db = %.3f" $sndr]
puts [format "power_mw = %.4f" [expr {$power_vddh + $power_vdd + $power_logic}]]
puts [format "power_vddh_mw = %.4f" $power_vddh]
puts [format "power_vdd_analog_mw = %.4f" $power_vdd]
puts [format "power_logic_mw = %.4f" $power_logic]
