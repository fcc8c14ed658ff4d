# ============================================================================
# model_blocks_try.tcl   model parameters from block simulations, tried alone
# ============================================================================

set root [pwd]
source [file join $root scripts lib blocks.tcl]

# Corner, and the noise seed, which corner runs leave empty
set vdd  $env(SIGNOFF_VDD)
set vddh $env(SIGNOFF_VDDH)
set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 1}]

if {[catch {blocks::simulate $vdd $vddh $seed} result]} {
    puts stderr "model_blocks: $result"
    exit 1
}
set params [dict get $result params]
blocks::write_params [file join $env(SIGNOFF_DIR) model.params] $params

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

foreach name {vref vcm tau slew cap_dummy comparator_offset comparator_noise sampled_noise reference_noise} {
    puts [format "%s = %.6g" $name [dict get $params $name]]
}
foreach pair [dict get $params held] {
    lassign $pair level value
    puts [format "held_%s = %.7f" [string map {. p} $level] $value]
}
dict for {bit farad} [dict get $params cap_bit] {
    puts [format "cap_bit_%d = %.6g" $bit $farad]
}
foreach pair [dict get $params cap_top] {
    lassign $pair level farad
    puts [format "cap_top_%s = %.6g" [string map {. p - m} $level] $farad]
}
dict for {name value} [dict get $result checks] {
    puts [format "%s = %.6g" $name $value]
}
