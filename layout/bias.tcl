# ============================================================================
# bias.tcl   layout of the constant-gm bias cell
# ============================================================================

load bias -silent
units microns
snap internal

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Places a kit device with its cell origin at x y
proc device {name type overrides x y} {
    box 0 0 0 0
    set parameters [dict merge [sg13g2::${type}_defaults] $overrides]
    magic::gencell sg13g2::$type $name {*}$parameters
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# Tap ring drawn outward from the inner edge x1 y1 x2 y2
proc ring {diffusion contact x1 y1 x2 y2} {
    set sides [list \
        [list [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] $y1] \
        [list [expr {$x1 - 0.5}] $y2 [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]] \
        [list [expr {$x1 - 0.5}] $y1 $x1 $y2] \
        [list $x2 $y1 [expr {$x2 + 0.5}] $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect $diffusion $a $b $c $d
    }
    rect m1 [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y1 - 0.05}]
    rect m1 [expr {$x1 - 0.45}] [expr {$y2 + 0.05}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
    rect m1 [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x1 - 0.05}] [expr {$y2 + 0.45}]
    rect m1 [expr {$x2 + 0.05}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
    rect $contact [expr {$x1 - 0.33}] [expr {$y1 - 0.33}] [expr {$x2 + 0.33}] [expr {$y1 - 0.17}]
    rect $contact [expr {$x1 - 0.33}] [expr {$y2 + 0.17}] [expr {$x2 + 0.33}] [expr {$y2 + 0.33}]
    rect $contact [expr {$x1 - 0.33}] [expr {$y1 - 0.33}] [expr {$x1 - 0.17}] [expr {$y2 + 0.33}]
    rect $contact [expr {$x2 + 0.17}] [expr {$y1 - 0.33}] [expr {$x2 + 0.33}] [expr {$y2 + 0.33}]
}

# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------

# Every device is drawn as single fingers so that MN1 and MN2, and MP1 and
# MP2, can be interleaved; LVS merges the parallel fingers again.
set mos_options {nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}

# Finger table: name type W L drain source
set nmos_fingers {}
foreach unit {B B A B B A B B A B B A B B A B B} {
    if {$unit eq "A"} {
        lappend nmos_fingers {MN1 sg13_hv_nmos 8 1 n1 vss}
    } else {
        lappend nmos_fingers {MN2 sg13_hv_nmos 8 1 pbias sr}
    }
}
lappend nmos_fingers {MS2 sg13_hv_nmos 8    0.45 su    vss}
lappend nmos_fingers {MN3 sg13_hv_nmos 1.25 2    nbias vss}
lappend nmos_fingers {MN3 sg13_hv_nmos 1.25 2    nbias vss}
lappend nmos_fingers {MS3 sg13_hv_nmos 2    0.45 pbias n1}

set pmos_fingers {
    {MP1 sg13_hv_pmos 10  2  pbias vddh}
    {MP2 sg13_hv_pmos 10  2  n1    vddh}
    {MP2 sg13_hv_pmos 10  2  n1    vddh}
    {MP1 sg13_hv_pmos 10  2  pbias vddh}
    {MP3 sg13_hv_pmos 2.5 2  nbias vddh}
    {MP3 sg13_hv_pmos 2.5 2  nbias vddh}
    {MS1 sg13_hv_pmos 0.5 40 su    vddh}
}

# Track heights (M2) below each row, lowest first
set nmos_tracks {sr 24.0 vss 24.8 n1 25.6 pbias 26.4 su 27.2 nbias 28.0}
set pmos_tracks {vddh 45.5 pbias 46.3 n1 47.1 nbias 47.9 su 48.7}
set nmos_row_y  33.0
set pmos_row_y  55.0

# Places a row left to right, drops each drain and source strip to its
# track with a via, and returns the finger centres. With only a top gate
# contact the generator centres the cell, not the gate, so the cell origin
# is raised by 0.095 um to put every gate centre on row_y.
proc place_row {fingers row_y tracks prefix} {
    global mos_options track_vias
    set x 1.5
    set index 0
    set centres {}
    foreach finger $fingers {
        lassign $finger name type width length drain source
        set half [expr {$length / 2.0 + 0.34}]
        set x [expr {$x + $half}]
        device ${prefix}[incr index]_$name $type \
            [dict merge $mos_options [list w $width l $length]] $x [expr {$row_y + 0.095}]
        set strip_bottom [expr {$row_y - $width / 2.0 + 0.07}]
        foreach {net side} [list $drain -1 $source 1] {
            set strip_x [expr {$x + $side * ($length / 2.0 + 0.19)}]
            set track_y [dict get $tracks $net]
            rect m1 [expr {$strip_x - 0.13}] [expr {$track_y - 0.15}] \
                [expr {$strip_x + 0.13}] $strip_bottom
            via1 $strip_x $track_y
            dict lappend track_vias $prefix.$net $strip_x
        }
        lappend centres $x
        set x [expr {$x + $half + 1.0}]
    }
    return $centres
}

# Gate bar (M1) over the top gate contacts of fingers first..last
proc gate_bar {centres first last width length row_y} {
    set reach [expr {$length / 2.0 + 0.19}]
    set y [expr {$row_y + $width / 2.0 + 0.14}]
    rect m1 [expr {[lindex $centres $first] - $reach}] $y \
        [expr {[lindex $centres $last] + $reach}] [expr {$y + 0.3}]
    return [expr {$y + 0.15}]
}

set track_vias [dict create]
set nmos_x [place_row $nmos_fingers $nmos_row_y $nmos_tracks n]
set pmos_x [place_row $pmos_fingers $pmos_row_y $pmos_tracks p]

# ----------------------------------------------------------------------------
# Rsil resistor
# ----------------------------------------------------------------------------

# R1 is 21 straight bars of 20 um in series. Magic extracts its own snake
# geometry with a wrong length, so the bars are joined with M1 here.
set bars     21
set bar_l    20
set bar_y    12.0
set bar_x0   3.0
set bar_pitch 2.0
set head     [expr {$bar_l / 2.0 + 0.095}]
for {set bar 0} {$bar < $bars} {incr bar} {
    set x [expr {$bar_x0 + $bar * $bar_pitch}]
    device r[expr {$bar + 1}]_R1 rsil {w 1 l 20 guard 0 bar 0 vias 0} $x $bar_y
    if {$bar < $bars - 1} {
        if {$bar % 2 == 0} {
            set y [expr {$bar_y + $head}]
        } else {
            set y [expr {$bar_y - $head - 0.3}]
        }
        rect m1 [expr {$x - 0.48}] $y [expr {$x + $bar_pitch + 0.48}] [expr {$y + 0.3}]
    }
}

# ----------------------------------------------------------------------------
# Tap rings
# ----------------------------------------------------------------------------

set inner_right [expr {max([lindex $nmos_x end], [lindex $pmos_x end] + 20) + 2.5}]
set nmos_top    39.0
set pmos_bottom 44.0
set pmos_top    62.0

ring hvpsd hvpsc 0 0 $inner_right $nmos_top
ring hvnsd hvnsc 0 $pmos_bottom $inner_right $pmos_top

# The well reaches 0.7 um past the ntap ring, over the 0.62 um that thick
# oxide taps need (NW.e1)
rect nwell -1.2 [expr {$pmos_bottom - 1.2}] [expr {$inner_right + 1.2}] [expr {$pmos_top + 1.2}]

# R1 ends: the first bar's lower head to the ring, the last bar's upper
# head up to the sr track
set last_bar_x [expr {$bar_x0 + ($bars - 1) * $bar_pitch}]
rect m1 [expr {$bar_x0 - 0.48}] -0.1 [expr {$bar_x0 + 0.48}] [expr {$bar_y - $head}]
rect m1 [expr {$last_bar_x - 0.48}] [expr {$bar_y + $head}] \
    [expr {$last_bar_x + 0.48}] [expr {$bar_y + $head + 0.3}]
via1 $last_bar_x [expr {$bar_y + $head + 0.15}]
set sr_y [dict get $nmos_tracks sr]
rect m2 [expr {$last_bar_x - 0.15}] [expr {$bar_y + $head}] [expr {$last_bar_x + 0.15}] $sr_y
dict lappend track_vias n.sr $last_bar_x

# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

set spine_x [dict create]
set spine_index 0
foreach net {vss vddh n1 pbias su nbias} {
    dict set spine_x $net [expr {$inner_right + 2.5 + $spine_index * 1.0}]
    incr spine_index
}
set spine_ys [dict create]

# M2 line from a via at x y to its net's spine
proc to_spine {net x y} {
    global spine_x spine_ys
    set spine [dict get $spine_x $net]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$spine + 0.15}] [expr {$y + 0.15}]
    via2 $spine $y
    dict lappend spine_ys $net $y
}

# MN1, MN2 and MS2 share n1
set y [gate_bar $nmos_x 0 17 8 1 $nmos_row_y]
via1 [lindex $nmos_x 17] $y
to_spine n1 [lindex $nmos_x 17] $y

# MN3 is a diode: its drain strip is joined to its gate bar
foreach finger {18 19} {
    set x [lindex $nmos_x $finger]
    rect m1 [expr {$x - 1.32}] [expr {$nmos_row_y + 0.5}] [expr {$x - 1.06}] [expr {$nmos_row_y + 0.9}]
}
gate_bar $nmos_x 18 19 1.25 2 $nmos_row_y

set y [gate_bar $nmos_x 20 20 2 0.45 $nmos_row_y]
via1 [lindex $nmos_x 20] $y
to_spine su [lindex $nmos_x 20] $y

set y [gate_bar $pmos_x 0 3 10 2 $pmos_row_y]
via1 [lindex $pmos_x 3] $y
to_spine pbias [lindex $pmos_x 3] $y

set y [gate_bar $pmos_x 4 5 2.5 2 $pmos_row_y]
via1 [lindex $pmos_x 5] $y
to_spine pbias [lindex $pmos_x 5] $y

set y [gate_bar $pmos_x 6 6 0.5 40 $pmos_row_y]
set x [expr {[lindex $pmos_x 6] + 19.5}]
via1 $x $y
to_spine vss $x $y

# ----------------------------------------------------------------------------
# Tracks and spines
# ----------------------------------------------------------------------------

foreach {prefix tracks} [list n $nmos_tracks p $pmos_tracks] {
    foreach {net y} $tracks {
        set xs [lsort -real [dict get $track_vias $prefix.$net]]
        set left [expr {[lindex $xs 0] - 0.15}]
        if {[dict exists $spine_x $net]} {
            set right [expr {[dict get $spine_x $net] + 0.15}]
            via2 [dict get $spine_x $net] $y
            dict lappend spine_ys $net $y
        } else {
            set right [expr {[lindex $xs end] + 0.15}]
        }
        rect m2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
}

# Rings to their spines, from the outer corners
via1 [expr {$inner_right + 0.25}] -0.25
to_spine vss [expr {$inner_right + 0.25}] -0.25
via1 [expr {$inner_right + 0.25}] [expr {$pmos_top + 0.25}]
to_spine vddh [expr {$inner_right + 0.25}] [expr {$pmos_top + 0.25}]

dict for {net ys} $spine_ys {
    set x [dict get $spine_x $net]
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] \
        [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc port_label {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# Ring labels sit on the M1 edge beside the contact row, so that they stay
# on Metal1 and are not moved onto the contact layer
port_label vddh m1 10.0 [expr {$pmos_top + 0.05}] 11.0 [expr {$pmos_top + 0.15}] 1
port_label vss  m1 10.0 -0.15 11.0 -0.05 2
foreach {net index} {pbias 3 nbias 4} {
    set x [dict get $spine_x $net]
    set y [lindex [lsort -real [dict get $spine_ys $net]] end]
    port_label $net m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "bias area: [box width] x [box height] um"
gds write bias.gds
quit -noprompt
