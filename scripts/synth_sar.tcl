# ============================================================================
# synth_sar.tcl   Yosys synthesis of sar_ctrl to the kit cells
# ============================================================================

yosys -import

set cell_root $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty   $cell_root/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build     build/logic

# The same cells are excluded as in the kit platform of the OpenROAD flow.
set dont_use {}
foreach cell {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2} {
  lappend dont_use -dont_use $cell
}

# ----------------------------------------------------------------------------
# Elaboration
# ----------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang rtl/sar_ctrl.sv
hierarchy -check -top sar_ctrl
synth -flatten -top sar_ctrl

# ----------------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------------

dfflibmap -liberty $liberty {*}$dont_use
opt
abc -liberty $liberty {*}$dont_use
splitnets
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X

# ----------------------------------------------------------------------------
# Checks and output
# ----------------------------------------------------------------------------

check -assert
tee -o $build/sar_ctrl_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $build/sar_ctrl.v
