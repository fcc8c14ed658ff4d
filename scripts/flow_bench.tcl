# ============================================================================
# flow_bench.tcl   sar_ctrl through the stock OpenROAD flow, then timed
# ============================================================================

source [file join [file dirname [info script]] lib flow.tcl]

proc fail {message} {
    puts stderr "flow_bench: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set root    [pwd]
set config  [file join $root flow config.mk]
set sdc     [file join $root flow constraint.sdc]
set threads 2

# Corner and its Liberty, as CORNERS in the flow configuration
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

if {$argc > 1} {
    fail "usage: tclsh scripts/flow_bench.tcl ?run_folder?"
}
if {$argc == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    fail "name a run folder or run the bench through signoff"
}
if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not name the OpenROAD flow"
}
foreach file [list $config $sdc] {
    if {![file isfile $file]} {
        fail "$file is missing; run the bench from the project's root"
    }
}

set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set rules    [file join $platform rcx_patterns.rules]
set orfs     [file join $work orfs]
set stem     [file join ihp-sg13g2 sar_ctrl base]
set results  [file join $orfs results $stem]

# ----------------------------------------------------------------------------
# Flow up to detailed routing
# ----------------------------------------------------------------------------
# The flow tracks no change of its configuration, so every run starts from
# an empty folder.

file delete -force $orfs
file mkdir $orfs
set flow_log [file join $work flow.log]
if {[catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$orfs \
        NUM_CORES=$threads route >& $flow_log
}]} {
    fail "the flow stopped; see $flow_log"
}

set routed [file join $results 5_route.odb]
if {![file isfile $routed]} {
    fail "the flow left no $routed"
}

# ----------------------------------------------------------------------------
# Timing at each corner
# ----------------------------------------------------------------------------
# One corner is loaded in each session. Parasitics come from the flow's
# own extraction rules at both corners.

foreach {corner liberty} $corners {
    set script [file join $work sta_$corner.tcl]
    set report [file join $work sta_$corner.rpt]
    set log    [file join $work sta_$corner.log]
    set spef   [file join $work sar_ctrl_$corner.spef]
    file delete $report

    set channel [open $script w]
    puts $channel [string map [list \
        @LIBERTY@ [file join $platform lib $liberty] \
        @DB@      $routed \
        @SDC@     $sdc \
        @RULES@   $rules \
        @SPEF@    $spef \
        @REPORT@  $report] {
read_liberty @LIBERTY@
read_db @DB@
set ::clock_tree_built 1
read_sdc @SDC@

# The rows are judged with this derate, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late  1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file @RULES@
write_spef @SPEF@
read_spef @SPEF@

# A driver without parasitics is allowed only where nothing is loaded
# (the tree's dummy loads).
tee -quiet -variable annotation {report_parasitic_annotation -report_unannotated}
set block [ord::get_db_block]
foreach line [split $annotation \n] {
    if {![regexp {^ (\S+)/(\S+)$} $line -> instance pin]} continue
    set term [$block findITerm [string map {\\ {}} $instance]/$pin]
    if {$term eq "NULL"} { error "no pin $instance/$pin in the routed design" }
    set net [$term getNet]
    if {$net ne "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1} {
        error "$instance/$pin drives a net without parasitics"
    }
}

if {![check_setup -verbose -unconstrained_endpoints]} {
    error "the constraints leave paths untimed"
}

report_worst_slack -max -digits 4 > @REPORT@
report_worst_slack -min -digits 4 >> @REPORT@
report_checks -path_delay max -fields {slew cap} -digits 3 >> @REPORT@
report_checks -path_delay min -fields {slew cap} -digits 3 >> @REPORT@
}]
    close $channel

    if {[catch {
        exec openroad -exit -no_init -threads 1 $script >& $log
    }]} {
        fail "timing at $corner stopped; see $log"
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

if {[catch {
    set figures [dict create route_violations [flow::route_violations \
        [file join $orfs logs $stem 5_2_route.log] \
        [file join $orfs reports $stem 5_route_drc.rpt]]]
    foreach {corner liberty} $corners {
        set report [file join $work sta_$corner.rpt]
        dict set figures setup_slack_${corner}_ns [flow::worst_slack $report max]
        dict set figures hold_slack_${corner}_ns  [flow::worst_slack $report min]
    }
    set lines [flow::figure_lines $figures]
} message]} {
    fail $message
}
puts $lines
