# Current DAC array layout

# unit pitch (um)
set pitch_x 7.5
set pitch_y 12.155
set columns 18
set rows 10

# track rows inside a unit
set track_first 0.35
set track_step 0.42
set track_width 0.2

# tap columns inside a unit, by the pin they serve
array set slot {ramp 2.82 gr 0.77 pbias 1.18 x 3.65 gs 5.8 vstart 6.21}

# paint a rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# place a cell with its bounding box at a lower left corner
proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
}

# port labels and kit cells
source [file join [file dirname [info script]] kit_cells.tcl]

# generate the kit cells once

set source_cell [make_cell sg13g2::sg13_hv_pmos w 6 l 2.6 nf 2 guard 0 conn_gates 1 \
    topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 doports 0]
set ramp_cell [make_cell sg13g2::sg13_hv_pmos w 1 l 0.45 nf 2 guard 0 conn_gates 1 \
    topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 doports 0]
set start_cell [make_cell sg13g2::sg13_hv_pmos w 1 l 0.45 nf 2 guard 0 conn_gates 1 \
    topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]

# One unit: the source below, its steering pair above in a well of its own.
# The pair shares the middle source column, and its two gate straps sit on
# opposite sides, so the RAMP drain leaves upwards and the VSTART drain
# downwards on Metal1. The three X columns are joined on Metal2.
cellname create idac_unit
load idac_unit
place $source_cell 0 -0.025
place $ramp_cell 1.32 9.015
place $start_cell 2.98 9.015

# source columns out to the VDD ties at both cell edges
# Each column also covers the gate beside it, so the Metal3 tracks above, whose
# gate lines swing by a volt on every code change, do not couple into PBIAS.
rect m1 0 0.665 0.9 6.525
rect m1 6.6 0.665 7.5 6.525
rect m1 0.9 0.7 3.4 7.0
rect m1 4.1 0.7 6.6 7.0

# source gate pad for the PBIAS tap
rect m1 1.13 0.155 1.43 0.455
rect via1 1.18 0.205 1.38 0.405

# source drain up to the X tap
rect m1 3.62 6.525 3.88 7.025
rect via1 3.65 6.775 3.85 6.975

# steering well and its tie to X
rect nwell 1.32 9.015 6.84 11.255
rect hvnsd 5.92 9.635 6.22 10.635
rect hvnsc 5.99 9.705 6.15 10.565
rect m1 5.28 9.705 6.22 10.565

# X columns joined on Metal2
rect m2 1.99 9.985 5.51 10.285
foreach column {2.09 3.75 5.41} {
    rect via1 [expr {$column - 0.1}] 10.035 [expr {$column + 0.1}] 10.235
}

# RAMP-side gate strap out to its pad
rect m1 1.02 9.335 2.09 9.495
rect m1 0.72 9.195 1.02 9.495
rect via1 0.77 9.245 0.97 9.445

# VSTART-side gate strap out to its pad
rect m1 5.41 10.775 6.05 10.935
rect m1 5.75 10.775 6.05 11.075
rect via1 5.8 10.825 6 11.025

# RAMP drain straight up to its pad
rect m1 2.79 10.565 3.05 11.375
rect via1 2.82 11.125 3.02 11.325

# VSTART drain down and across to its pad
rect m1 4.45 8.825 4.71 9.705
rect m1 4.45 8.825 6.46 9.125
rect via1 6.21 8.875 6.41 9.075

select top cell
set unit_box [box values]
set unit_bottom [lindex $unit_box 1]
set unit_top [lindex $unit_box 3]

# pin level of every tap in a unit
array set pin_y {ramp 11.225 gr 9.345 pbias 0.305 x 6.875 gs 10.925 vstart 8.975}

# Track of every net in a unit row. Codes 0 to 6 are the bits and 7 the
# reference, whose cascode gates are VCASC and VOFF and whose X is XREF.
# RAMP has no track here, and track 27 stays empty so that no Metal3 line runs
# beside the RAMP line on Metal4 at the row edge. Only the reference unit jogs
# along it.
proc track_of {net code} {
    switch $net {
        pbias { return 0 }
        vdd { return 2 }
        gr { return [expr {3 + $code}] }
        gs { return [expr {11 + $code}] }
        x { if {$code == 7} { return 1 } else { return [expr {19 + $code}] } }
        vstart { return 26 }
    }
}
proc track_y {track} {
    global track_first track_step
    return [expr {$track_first + $track * $track_step}]
}

# Bit of each core unit, column 0 to 15 and row 0 to 7. Every bit is drawn in
# pairs turned by 180 degrees about the array centre, so each centroid is the
# centre. Bit 6 fills a checkerboard and bit 5 half of the other squares, so
# both cover the whole array. The small bits and the reference keep to the
# middle rows, nearest the centre, where the reference and bit 0 share the
# two centre cells of one diagonal.
proc bit_of {column row} {
    if {($column + $row) % 2 == 0} { return 6 }
    set across [expr {$column >= 8 ? $column - 8 : 7 - $column}]
    set up [expr {$row >= 4 ? $row - 4 : 3 - $row}]
    if {$up % 2 == 1} { return 5 }
    if {$up == 2} { return [expr {$across <= 1 ? 3 : 4}] }
    if {$across == 0} { return [expr {$row >= 4 ? "ref" : 0}] }
    return [lindex {- 1 2 2 3 3 4 4} $across]
}

# Even rows are mirrored, so the sources of each row pair face each other
# across one shared VDD well and every unit sees the same neighbours.
proc flipped {row} {
    return [expr {$row % 2 == 0}]
}
proc row_y {row y} {
    global pitch_y
    if {[flipped $row]} {
        return [expr {($row + 1) * $pitch_y - $y}]
    }
    return [expr {$row * $pitch_y + $y}]
}

# paint a rectangle given in a row's own levels
proc row_rect {layer row x1 y1 x2 y2} {
    set a [row_y $row $y1]
    set b [row_y $row $y2]
    rect $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

cellname create idac_array
load idac_array
for {set k 1} {$k <= $scratch_count} {incr k} {
    cellname delete scratch$k
}

# Units, with a ring of dummies drawn as the same cell, so the edge units see
# the same surroundings as the middle ones.
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set x [expr {$column * $pitch_x}]
        if {[flipped $row]} {
            box values ${x}um [row_y $row $unit_top]um ${x}um [row_y $row $unit_top]um
            getcell idac_unit v
        } else {
            place idac_unit $x [row_y $row $unit_bottom]
        }
    }
}

# VDD well rows and their ties at every cell edge
set array_right [expr {$columns * $pitch_x}]
set array_top [expr {$rows * $pitch_y}]
set vdd_y [track_y [track_of vdd 0]]
for {set row 0} {$row < $rows} {incr row} {
    row_rect nwell $row -0.77 -0.025 [expr {$array_right + 0.77}] 7.215
    for {set edge 0} {$edge <= $columns} {incr edge} {
        set x [expr {$edge * $pitch_x}]
        row_rect hvnsd $row [expr {$x - 0.15}] 0.595 [expr {$x + 0.15}] 6.595
        row_rect hvnsc $row [expr {$x - 0.08}] 0.665 [expr {$x + 0.08}] 6.525
        row_rect m1 $row [expr {$x - 0.15}] 0.665 [expr {$x + 0.15}] 6.525
        row_rect m2 $row [expr {$x - 0.1}] [expr {$vdd_y - 0.375}] [expr {$x + 0.1}] [expr {$vdd_y + 0.375}]
        row_rect via1 $row [expr {$x - 0.1}] [expr {$vdd_y - 0.1}] [expr {$x + 0.1}] [expr {$vdd_y + 0.1}]
        row_rect via2 $row [expr {$x - 0.1}] [expr {$vdd_y - 0.1}] [expr {$x + 0.1}] [expr {$vdd_y + 0.1}]
    }
}

# draw one tap from its pin to a track
proc tap {column row pin track} {
    global slot pin_y pitch_x
    set x [expr {$column * $pitch_x + $slot($pin)}]
    set py $pin_y($pin)
    set ty [track_y $track]
    set low [expr {min($py, $ty) - 0.15}]
    set high [expr {max($py, $ty) + 0.15}]
    if {$pin eq "x"} {
        set low [expr {min($low, 6.725)}]
        set high [expr {max($high, 10.285)}]
    }
    # keep short taps above the minimum Metal2 area
    set high [expr {max($high, $low + 0.8)}]
    row_rect m2 $row $x $low [expr {$x + 0.2}] $high
    row_rect via2 $row $x [expr {$ty - 0.1}] [expr {$x + 0.2}] [expr {$ty + 0.1}]
}

# RAMP tap up to Metal4 on the top edge of its row
# Each row pair faces across its top edge, so the two rows share one RAMP line
# there, clear of every Metal3 track. The Metal3 pad is only long enough for
# the minimum area.
proc ramp_tap {column row} {
    global slot pin_y pitch_x pitch_y
    set x [expr {$column * $pitch_x + $slot(ramp)}]
    set edge $pitch_y
    row_rect m2 $row $x [expr {$pin_y(ramp) - 0.15}] [expr {$x + 0.2}] [expr {$edge + 0.15}]
    row_rect via2 $row $x [expr {$edge - 0.1}] [expr {$x + 0.2}] [expr {$edge + 0.1}]
    row_rect m3 $row [expr {$x - 0.26}] [expr {$edge - 0.1}] [expr {$x + 0.46}] [expr {$edge + 0.1}]
    row_rect via3 $row $x [expr {$edge - 0.1}] [expr {$x + 0.2}] [expr {$edge + 0.1}]
    return [format %.3f [row_y $row $edge]]
}

# Reference RAMP-side drain over to PBIAS. A tap straight down would cross the
# X strap, so it jogs on Metal3 along the empty top track to the free column at
# the left of the unit, where it drops to the PBIAS track.
set drop_x 0.36
proc reference_drain {column row} {
    global slot pin_y pitch_x drop_x
    set left [expr {$column * $pitch_x}]
    set x [expr {$left + $slot(ramp)}]
    set drop [expr {$left + $drop_x}]
    set jog [track_y 27]
    set bottom [track_y [track_of pbias 7]]
    # widened to enclose its via from the sides, since a longer end would come
    # too near the RAMP tap of the facing row
    row_rect m2 $row [expr {$x - 0.05}] [expr {$pin_y(ramp) - 0.15}] [expr {$x + 0.25}] [expr {$jog + 0.1}]
    row_rect via2 $row $x [expr {$jog - 0.1}] [expr {$x + 0.2}] [expr {$jog + 0.1}]
    row_rect m3 $row [expr {$drop - 0.05}] [expr {$jog - 0.1}] [expr {$x + 0.25}] [expr {$jog + 0.1}]
    row_rect via2 $row $drop [expr {$jog - 0.1}] [expr {$drop + 0.2}] [expr {$jog + 0.1}]
    row_rect m2 $row $drop [expr {$bottom - 0.15}] [expr {$drop + 0.2}] [expr {$jog + 0.15}]
    row_rect via2 $row $drop [expr {$bottom - 0.1}] [expr {$drop + 0.2}] [expr {$bottom + 0.1}]
    return $drop
}

# taps of every unit, and the reach of every track in its row
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set core_column [expr {$column - 1}]
        set core_row [expr {$row - 1}]
        set dummy [expr {$core_column < 0 || $core_column > 15 || $core_row < 0 || $core_row > 7}]
        if {$dummy} {
            # Every terminal of a dummy on VDD. Its RAMP tap crosses the X strap,
            # which is on VDD too.
            foreach pin {ramp gr pbias x gs vstart} {
                tap $column $row $pin [track_of vdd 0]
            }
            continue
        }
        set bit [bit_of $core_column $core_row]
        if {$bit eq "ref"} {
            # diode-connected reference, both drains and the gate on PBIAS
            set code 7
            set targets [list ramp pbias gr gr gs gs vstart pbias pbias pbias x x]
        } else {
            set code $bit
            set targets [list ramp ramp gr gr gs gs vstart vstart pbias pbias x x]
        }
        foreach {pin net} $targets {
            if {$net eq "ramp"} {
                set ramp_y [ramp_tap $column $row]
                set tap_x [expr {$column * $pitch_x + $slot(ramp)}]
                if {![info exists ramp_low($ramp_y)] || $tap_x < $ramp_low($ramp_y)} {
                    set ramp_low($ramp_y) $tap_x
                }
                continue
            }
            set track [track_of $net $code]
            if {$pin eq "ramp"} {
                set tap_x [reference_drain $column $row]
            } else {
                tap $column $row $pin $track
                set tap_x [expr {$column * $pitch_x + $slot($pin)}]
            }
            set key $row,$net,$code
            if {![info exists reach_low($key)] || $tap_x < $reach_low($key)} {
                set reach_low($key) $tap_x
            }
            if {![info exists reach_high($key)] || $tap_x > $reach_high($key)} {
                set reach_high($key) $tap_x
            }
        }
    }
}

# Edge lines on Metal4 over the dummy columns: gate lines at the left, X,
# supply and output lines at the right. RAMP comes first at the right, so its
# row lines reach it without a crossing, and two empty places keep it apart.
proc line_x {net code} {
    global array_right
    if {$net eq "gr" || $net eq "gs"} {
        return [expr {0.3 + 0.42 * ($net eq "gs" ? 8 + $code : $code)}]
    }
    set index [lsearch {ramp - - x0 x1 x2 x3 x4 x5 x6 x7 vstart pbias vdd} $net$code]
    return [expr {$array_right - 7.2 + 0.42 * $index}]
}

# draw a track and drop it onto its edge line
proc track {row track x1 x2 line_x} {
    global track_width
    set y [track_y $track]
    set low [expr {min($x1, $line_x) - 0.05}]
    set high [expr {max($x2, $line_x) + 0.25}]
    row_rect m3 $row $low [expr {$y - $track_width / 2}] $high [expr {$y + $track_width / 2}]
    row_rect via3 $row $line_x [expr {$y - 0.1}] [expr {$line_x + 0.2}] [expr {$y + 0.1}]
    return [row_y $row $y]
}

# tracks of the core rows, each ending at its farthest tap
foreach key [array names reach_low] {
    lassign [split $key ,] row net code
    if {$net ni {gr gs x}} { set code "" }
    set x [line_x $net $code]
    lappend line_rows($net$code) [track $row [track_of $net $code] $reach_low($key) $reach_high($key) $x]
    set line_at($net$code) $x
}

# RAMP lines on Metal4 from the first tap to the edge line
set line_at(ramp) [line_x ramp ""]
foreach y [array names ramp_low] {
    rect m4 [expr {$ramp_low($y) - 0.05}] [expr {$y - 0.1}] [expr {$line_at(ramp) + 0.2}] [expr {$y + 0.1}]
    lappend line_rows(ramp) $y
}

# VDD track across every row, dummies included
set line_at(vdd) [line_x vdd ""]
for {set row 0} {$row < $rows} {incr row} {
    lappend line_rows(vdd) [track $row [track_of vdd 0] -0.1 $array_right $line_at(vdd)]
}

# edge lines from their lowest to their highest track, with the ports
array set port_name {
    gr0 GR0 gr1 GR1 gr2 GR2 gr3 GR3 gr4 GR4 gr5 GR5 gr6 GR6 gr7 VCASC
    gs0 GS0 gs1 GS1 gs2 GS2 gs3 GS3 gs4 GS4 gs5 GS5 gs6 GS6 gs7 VOFF
    x0 X0 x1 X1 x2 X2 x3 X3 x4 X4 x5 X5 x6 X6 x7 XREF
    vstart VSTART ramp RAMP pbias PBIAS vdd VDD
}
foreach line [array names line_rows] {
    set low [expr {[tcl::mathfunc::min {*}$line_rows($line)] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$line_rows($line)] + 0.15}]
    # a line on one row only still needs the minimum Metal4 area
    set high [expr {max($high, $low + 0.8)}]
    set x $line_at($line)
    rect m4 $x $low [expr {$x + 0.2}] $high
    port_label $port_name($line) m4 $x $low [expr {$x + 0.2}] [expr {$low + 0.3}]
}

# substrate tie ring
set ring_left -2.4
set ring_right [expr {$array_right + 2.4}]
set ring_bottom -0.9
set ring_top [expr {$array_top + 0.6}]
foreach {x1 y1 x2 y2} [list \
    $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.6}] \
    $ring_left [expr {$ring_top - 0.6}] $ring_right $ring_top \
    $ring_left $ring_bottom [expr {$ring_left + 0.6}] $ring_top \
    [expr {$ring_right - 0.6}] $ring_bottom $ring_right $ring_top] {
    rect hvpsd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list \
    $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.6}] \
    $ring_left [expr {$ring_top - 0.6}] $ring_right $ring_top] {
    rect hvpsc [expr {$x1 + 0.2}] [expr {$y1 + 0.15}] [expr {$x2 - 0.2}] [expr {$y2 - 0.15}]
}
foreach {x1 x2} [list $ring_left [expr {$ring_left + 0.6}] [expr {$ring_right - 0.6}] $ring_right] {
    rect hvpsc [expr {$x1 + 0.15}] [expr {$ring_bottom + 0.8}] [expr {$x2 - 0.15}] [expr {$ring_top - 0.8}]
}
port_label VSS m1 $ring_left $ring_bottom [expr {$ring_left + 0.6}] [expr {$ring_bottom + 0.6}]

# write the layout
select top cell
puts "idac_array bounding box [box values]"
set problems [feedback count]
for {set k 0} {$k < $problems && $k < 20} {incr k} {
    puts "feedback: [feedback find $k]"
}
gds write idac_array_partial.gds
puts "idac_array written to idac_array_partial.gds"
quit -noprompt
