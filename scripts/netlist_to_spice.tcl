#!/usr/bin/env tclsh
# ============================================================================
# netlist_to_spice.tcl   kit-cell Verilog netlist to a SPICE subcircuit
# ============================================================================

set subcircuit sar_ctrl_cells
set port_widths {clk 1 rst_n 1 dec 1 sample 1 idle 1 bit 10 dout 10 valid 1}
set output_pins {Q Q_N X Y Z L_HI L_LO GCLK}

proc fail {message} {
  puts stderr "netlist_to_spice: $message"
  exit 1
}

proc read_text {path} {
  if {[catch {open $path r} channel]} {
    fail "cannot read $path"
  }
  set text [read $channel]
  close $channel
  return $text
}

# Escaped identifiers lose their backslash and the space before a bit select.
proc net_name {token} {
  set name [string trim $token]
  if {[string index $name 0] eq "\\"} {
    set name [string range $name 1 end]
  }
  regsub -all {\s+} $name {} name
  if {![regexp {^[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?$} $name]} {
    fail "net '$token' has no SPICE form"
  }
  return $name
}

# ----------------------------------------------------------------------------
# Kit subcircuit pins
# ----------------------------------------------------------------------------

proc read_cell_pins {path} {
  set pins [dict create]
  set text [regsub -all {\n\+} [read_text $path] { }]
  foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
      dict set pins $cell [regexp -all -inline {\S+} $rest]
    }
  }
  if {[dict size $pins] == 0} {
    fail "no subcircuits in $path"
  }
  return $pins
}

# ----------------------------------------------------------------------------
# Verilog netlist
# ----------------------------------------------------------------------------

proc read_netlist {path} {
  set text [read_text $path]
  regsub -all {/\*.*?\*/} $text {} text
  regsub -all {//[^\n]*} $text {} text

  set module    ""
  set ports     [dict create]
  set instances {}
  set ended     0

  foreach statement [split $text ";"] {
    set statement [string trim $statement]
    if {$statement eq ""} {
      continue
    }
    if {[regexp {^endmodule} $statement]} {
      set ended 1
      set statement [string trim [string range $statement 9 end]]
      if {$statement eq ""} {
        continue
      }
    }
    if {$ended} {
      fail "text after endmodule: $statement"
    }

    if {[regexp {^module\s+(\S+)\s*\(} $statement -> name]} {
      if {$module ne ""} {
        fail "more than one module"
      }
      set module $name
    } elseif {[regexp {^(input|output|inout)\s+(\[(\d+):(\d+)\]\s*)?(\S+)$} \
                 $statement -> direction range msb lsb name]} {
      set width [expr {$range eq "" ? 1 : abs($msb - $lsb) + 1}]
      dict set ports [net_name $name] $width
    } elseif {[regexp {^wire\s} $statement]} {
      continue
    } elseif {[regexp {^(sg13g2_\w+)\s+(\S+)\s*\((.*)\)$} \
                 $statement -> cell instance body]} {
      set connections [dict create]
      set count 0
      foreach {match pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $body] {
        dict set connections $pin [string trim $net]
        incr count
      }
      if {[regexp -all {\.\w+\s*\(} $body] != $count || $count == 0} {
        fail "unparsed instance $instance"
      }
      lappend instances [list $cell [net_name $instance] $connections]
    } else {
      fail "unparsed statement: $statement"
    }
  }

  if {!$ended || $module eq ""} {
    fail "no complete module in $path"
  }
  return [list $module $ports $instances]
}

# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

if {$argc != 3} {
  fail "expected arguments: netlist.v cells.spice output.spice"
}
lassign $argv netlist_path cells_path output_path

set cell_pins [read_cell_pins $cells_path]
lassign [read_netlist $netlist_path] module ports instances

if {$module ne "sar_ctrl"} {
  fail "top module is $module, not sar_ctrl"
}
if {[lsort -stride 2 -index 0 $ports] ne [lsort -stride 2 -index 0 $port_widths]} {
  fail "ports $ports differ from $port_widths"
}

set port_list {vdd vss}
dict for {name width} $port_widths {
  if {$width == 1} {
    lappend port_list $name
  } else {
    for {set index [expr {$width - 1}]} {$index >= 0} {incr index -1} {
      lappend port_list "$name\[$index\]"
    }
  }
}

set lines {}
set names [dict create]
foreach instance $instances {
  lassign $instance cell name connections
  if {![dict exists $cell_pins $cell]} {
    fail "cell $cell is not in $cells_path"
  }
  if {[dict exists $names $name]} {
    fail "instance $name appears twice"
  }
  dict set names $name 1

  set nodes {}
  foreach pin [dict get $cell_pins $cell] {
    switch -- $pin {
      VDD {lappend nodes vdd}
      VSS {lappend nodes vss}
      default {
        set net ""
        if {[dict exists $connections $pin]} {
          set net [dict get $connections $pin]
          dict unset connections $pin
        }
        if {$net ne ""} {
          lappend nodes [net_name $net]
        } elseif {$pin in $output_pins} {
          lappend nodes "open_${name}_$pin"
        } else {
          fail "input $pin of $name is not connected"
        }
      }
    }
  }
  if {[dict size $connections] > 0} {
    fail "pins [dict keys $connections] of $name are not on $cell"
  }
  lappend lines "X$name [join $nodes] $cell"
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

set temporary $output_path.partial
set channel [open $temporary w]
puts $channel "* [file tail $output_path]   generated from [file tail $netlist_path] by netlist_to_spice.tcl, do not edit"
puts $channel ""
puts $channel ".subckt $subcircuit [join [lrange $port_list 0 5]]"
for {set first 6} {$first < [llength $port_list]} {incr first 10} {
  puts $channel "+ [join [lrange $port_list $first [expr {$first + 9}]]]"
}
foreach line $lines {
  puts $channel $line
}
puts $channel ".ends $subcircuit"
close $channel
file rename -force $temporary $output_path
puts "netlist_to_spice: [llength $lines] cells in $subcircuit"
