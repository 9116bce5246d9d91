# Capacitor DAC layout

# The array is 16 x 16 units in a ring of dummies. Every column is split into a
# lower and an upper half of 8 units, and each half has its own switches at
# its own edge of the array, so every unit brings 0.5 um of switch width. The
# upper half is the lower half turned by 180 degrees about the array centre.

# Only the units of bits 4 to 7 carry equal shares of bottom-plate wire. Bits 0
# to 3 share the half-columns of columns 7 and 8, where each bit needs its own
# lane and switch for one to four units, so their units carry two to five
# times the wire of a large-bit unit, and their side-by-side lanes couple.
# Moving lanes to Metal3 to cut that coupling raised the wire to the substrate
# by more and made the DNL worse.

# Every switch is a single gate finger as wide as its units together. The
# extraction gives one transistor per finger, and every whole-circuit bench
# simulates the extracted array.

# pitch and unit geometry (um)
set pitch_x 12.4
set pitch_y 8.2
set plate 7.6
set contact_inset 0.8
set lane_width 0.2
set lane_first 7.9
set lane_step 1.0
set centre_x [expr {(15 * $pitch_x + $plate) / 2.0}]
set centre_y [expr {(15 * $pitch_y + $plate) / 2.0}]

# switch row levels below the array (um)
set jog_top -11.2
set jog_step 0.9
set device_y -16.5
set vstart_y [expr {$device_y + 4.8}]
set vstart_bar 3.0
set vstart_riser 5.0
set bus_first [expr {$device_y - 1.0}]
set bus_step 0.8
set tap_y [expr {$bus_first - 8 * $bus_step}]
set finger_pitch 0.83

# bit of each lower-half unit: column, then rows 0 to 7 from the array edge
# Columns 7 and 8 hold the small bits; position (8, 0) is the inner dummy.
proc lower_bit {column row} {
    if {$column <= 3 || $column >= 12} { return 7 }
    if {$column <= 5 || $column >= 10} { return 6 }
    if {$column == 6 || $column == 9} { return 5 }
    if {$column == 7} { return 4 }
    return [lindex {dummy 1 2 2 3 3 3 3} $row]
}

# lane of each bit in the channel beside its column
proc lane_of {bit} {
    if {$bit <= 3} { return $bit }
    return 0
}

# paint a rectangle in um, turned into the upper half when asked
proc rect {layer x1 y1 x2 y2 {half 0}} {
    global centre_x centre_y
    if {$half} {
        set xa [expr {2 * $centre_x - $x2}]
        set xb [expr {2 * $centre_x - $x1}]
        set ya [expr {2 * $centre_y - $y2}]
        set yb [expr {2 * $centre_y - $y1}]
        lassign [list $xa $ya $xb $yb] x1 y1 x2 y2
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# place a cell by its lower left corner, turned in the upper half
proc place {cell x y width height {half 0}} {
    global centre_x centre_y
    if {$half} {
        set x [expr {2 * $centre_x - $x - $width}]
        set y [expr {2 * $centre_y - $y - $height}]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $cell 180
    } else {
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $cell
    }
}

# port labels and kit cells
source [file join [file dirname [info script]] kit_cells.tcl]

# generate the kit cells once

set unit_cell [make_cell sg13g2::cap_cmim w 6.4 l 6.4 nx 1 ny 1 doports 0]
foreach units {1 2 4 8} {
    set switch_cell($units) [make_cell sg13g2::sg13_hv_nmos w [expr {0.5 * $units}] l 0.45 \
        nf 1 guard 0 conn_gates 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 \
        doports 0]
}
set precharge_cell [make_cell sg13g2::sg13_hv_nmos w 16 l 0.45 nf 2 \
    guard 0 conn_gates 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 doports 0]

cellname create cdac
load cdac
for {set k 1} {$k <= $scratch_count} {incr k} {
    cellname delete scratch$k
}

# place the units and the dummy ring
for {set column -1} {$column <= 16} {incr column} {
    for {set row -1} {$row <= 16} {incr row} {
        place $unit_cell [expr {$column * $pitch_x}] [expr {$row * $pitch_y}] \
            $plate $plate
    }
}

# join the ramp top plates in column strips
set strip_low [expr {$contact_inset}]
set strip_high [expr {15 * $pitch_y + $plate - $contact_inset}]
for {set column 0} {$column < 16} {incr column} {
    set x1 [expr {$column * $pitch_x + $contact_inset}]
    set x2 [expr {$column * $pitch_x + $plate - $contact_inset}]
    set y1 $strip_low
    if {$column == 8} { set y1 [expr {$pitch_y + $contact_inset}] }
    rect m6 $x1 $y1 $x2 $strip_high
    rect via6 [expr {$x1 + 0.5}] [expr {14 * $pitch_y + $plate - $contact_inset + 0.15}] \
        [expr {$x2 - 0.5}] [expr {15 * $pitch_y + $contact_inset - 0.15}]
}

# collect the ramp on TopMetal2 across the top of the strips
set ramp_low [expr {14 * $pitch_y + $plate - $contact_inset - 0.5}]
set ramp_high [expr {15 * $pitch_y + $contact_inset + 0.5}]

# join the dummy top plates in a ring
set ring_low [expr {-$pitch_y + $contact_inset}]
set ring_high [expr {16 * $pitch_y + $plate - $contact_inset}]
set ring_left [expr {-$pitch_x + $contact_inset}]
set ring_right [expr {16 * $pitch_x + $plate - $contact_inset}]
rect m6 $ring_left $ring_low $ring_right [expr {-$pitch_y + $plate - $contact_inset}]
rect m6 $ring_left [expr {16 * $pitch_y + $contact_inset}] $ring_right $ring_high
rect m6 $ring_left $ring_low [expr {-$pitch_x + $plate - $contact_inset}] $ring_high
rect m6 [expr {16 * $pitch_x + $contact_inset}] $ring_low $ring_right $ring_high

# tie each dummy bottom plate to the ring through an outward tab
proc dummy_tab {x y direction} {
    set inner 2.8
    set outer 4.8
    switch $direction {
        down {
            rect m5 [expr {$x + $inner}] [expr {$y - 2.2}] [expr {$x + $outer}] $y
            rect m6 [expr {$x + $inner}] [expr {$y - 2.2}] [expr {$x + $outer}] [expr {$y + 0.8}]
            rect via5 [expr {$x + 3.49}] [expr {$y - 1.52}] [expr {$x + 4.11}] [expr {$y - 0.9}]
        }
        up {
            set top [expr {$y + 7.6}]
            rect m5 [expr {$x + $inner}] $top [expr {$x + $outer}] [expr {$top + 2.2}]
            rect m6 [expr {$x + $inner}] [expr {$top - 0.8}] [expr {$x + $outer}] [expr {$top + 2.2}]
            rect via5 [expr {$x + 3.49}] [expr {$top + 0.9}] [expr {$x + 4.11}] [expr {$top + 1.52}]
        }
        left {
            rect m5 [expr {$x - 2.2}] [expr {$y + $inner}] $x [expr {$y + $outer}]
            rect m6 [expr {$x - 2.2}] [expr {$y + $inner}] [expr {$x + 0.8}] [expr {$y + $outer}]
            rect via5 [expr {$x - 1.52}] [expr {$y + 3.49}] [expr {$x - 0.9}] [expr {$y + 4.11}]
        }
        right {
            set right [expr {$x + 7.6}]
            rect m5 $right [expr {$y + $inner}] [expr {$right + 2.2}] [expr {$y + $outer}]
            rect m6 [expr {$right - 0.8}] [expr {$y + $inner}] [expr {$right + 2.2}] [expr {$y + $outer}]
            rect via5 [expr {$right + 0.9}] [expr {$y + 3.49}] [expr {$right + 1.52}] [expr {$y + 4.11}]
        }
    }
}
for {set column -1} {$column <= 16} {incr column} {
    dummy_tab [expr {$column * $pitch_x}] [expr {-$pitch_y}] down
    dummy_tab [expr {$column * $pitch_x}] [expr {16 * $pitch_y}] up
}
for {set row 0} {$row < 16} {incr row} {
    dummy_tab [expr {-$pitch_x}] [expr {$row * $pitch_y}] left
    dummy_tab [expr {16 * $pitch_x}] [expr {$row * $pitch_y}] right
}

# join the inner dummy to the ring below it
rect m5 [expr {8 * $pitch_x + 2.8}] [expr {-$pitch_y + $plate}] [expr {8 * $pitch_x + 4.8}] 0
rect m6 [expr {8 * $pitch_x + $contact_inset}] [expr {-$pitch_y + $plate - $contact_inset}] \
    [expr {8 * $pitch_x + $plate - $contact_inset}] $contact_inset

# draw one switch with its lane, turned in the upper half
# Gate contacts line up at device_y, and the switch grows towards the array.
proc draw_switch {bit units x column half top_row} {
    global switch_cell pitch_x pitch_y device_y vstart_y lane_first lane_step
    global lane_width jog_top jog_step bus_first bus_step centre_x bus_end

    set height [expr {0.5 * $units + 0.55}]
    place $switch_cell($units) $x $device_y 1.13 $height $half

    # drain up to a Metal4 pad
    set first [expr {$x + 0.88}]
    foreach via {via1 via2 via3} {
        rect $via $first [expr {$device_y + 0.47}] [expr {$first + 0.2}] [expr {$device_y + 0.77}] $half
    }
    rect m2 $first [expr {$device_y + 0.05}] [expr {$first + 0.2}] [expr {$device_y + 0.8}] $half
    rect m3 $first [expr {$device_y + 0.05}] [expr {$first + 0.2}] [expr {$device_y + 0.8}] $half
    rect m4 [expr {$first - 0.15}] [expr {$device_y + 0.47}] [expr {$first + 0.35}] [expr {$device_y + 0.77}] $half

    # source up to the VSTART bar
    rect m1 [expr {$x + 0.02}] [expr {$device_y + $height - 0.25}] [expr {$x + 0.28}] [expr {$vstart_y + 0.05}] $half

    # gate strap down to its bus
    set bus [expr {$bus_first - $bit * $bus_step}]
    set gx [expr {$x + 0.15}]
    rect m1 [expr {$gx - 0.05}] [expr {$device_y - 0.06}] [expr {$gx + 0.35}] [expr {$device_y + 0.26}] $half
    rect m2 $gx [expr {$bus - 0.15}] [expr {$gx + 0.3}] [expr {$device_y + 0.26}] $half
    rect via1 $gx $device_y [expr {$gx + 0.3}] [expr {$device_y + 0.26}] $half
    rect via2 $gx [expr {$bus - 0.15}] [expr {$gx + 0.3}] [expr {$bus + 0.15}] $half
    set right [expr {$half ? 2 * $centre_x - $gx : $gx + 0.3}]
    if {![info exists bus_end($half,$bit)] || $right > $bus_end($half,$bit)} {
        set bus_end($half,$bit) $right
    }

    # lane from the channel, jogged over the first drain and dropped onto the bar
    set lane [lane_of $bit]
    set lane_x [expr {$column * $pitch_x + $lane_first + $lane * $lane_step}]
    set jog [expr {$jog_top - $lane * $jog_step}]
    set lane_top [expr {$top_row * $pitch_y + 4.3}]
    rect m5 $lane_x [expr {$jog - 0.15}] [expr {$lane_x + $lane_width}] $lane_top $half
    rect m5 $first [expr {$jog - 0.15}] [expr {$lane_x + $lane_width}] [expr {$jog + 0.15}] $half
    rect m5 $first [expr {$device_y + 0.47}] [expr {$first + 0.3}] [expr {$jog + 0.15}] $half
    rect via4 $first [expr {$device_y + 0.47}] [expr {$first + 0.2}] [expr {$device_y + 0.77}] $half
}

# wire every unit of a half to the lane of its bit, then draw its switches
for {set half 0} {$half <= 1} {incr half} {
    for {set column 0} {$column < 16} {incr column} {
        set top_row(0) -1
        set top_row(1) -1
        set top_row(2) -1
        set top_row(3) -1
        set lanes {}
        for {set row 0} {$row < 8} {incr row} {
            set bit [lower_bit $column $row]
            if {$bit eq "dummy" && $half} { set bit 0 }
            if {$bit eq "dummy"} { continue }
            set lane [lane_of $bit]
            set bits($lane) $bit
            set top_row($lane) $row
            set lane_right [expr {$column * $pitch_x + $lane_first + $lane * $lane_step + $lane_width}]
            set y [expr {$row * $pitch_y + 3.3}]
            rect m5 [expr {$column * $pitch_x + $plate}] $y $lane_right [expr {$y + 1.0}] $half
        }

        # switches left to right in lane order, so the jogs nest without crossing
        set x [expr {$column * $pitch_x + 0.3}]
        for {set lane 0} {$lane < 4} {incr lane} {
            if {$top_row($lane) < 0} { continue }
            set bit $bits($lane)
            # units of this bit in the half
            set units 8
            if {$bit < 4} { set units [expr {max(1, (1 << $bit) / 2)}] }
            draw_switch $bit $units $x $column $half $top_row($lane)
            set x [expr {$x + 1.83}]
        }
    }
}

# switch row buses, VSTART bars and substrate ties in both rows
# Each VSTART bar carries half the ramp current in the fast range (0.64 mA)
# and is fed from its right end only, so it is drawn 3 um tall to keep the
# bottom plates within a few mV of the VSTART port.
set row_left [expr {-$pitch_x - 12.0}]
set row_right [expr {16 * $pitch_x + 4.0}]
set vstart_x [expr {16 * $pitch_x + 10.0}]
set vss_x [expr {16 * $pitch_x + 12.5}]
proc mirror_y {y} {
    global centre_y
    return [expr {2 * $centre_y - $y}]
}
# Each bus ends just past its last gate, and a half with no switch of a bit
# gets no bus. Buses across the whole row put up to 600 times the gate area
# of Metal3 on the single bit 0 and bit 1 switches (Ant.b allows 200).
foreach side {0 1} {
    for {set bit 0} {$bit < 8} {incr bit} {
        if {![info exists bus_end($side,$bit)]} { continue }
        set bus [expr {$bus_first - $bit * $bus_step}]
        set join_x [expr {$row_left + $bit * 1.2}]
        set y1 [expr {$bus - 0.15}]
        set y2 [expr {$bus + 0.15}]
        if {$side} { lassign [list [mirror_y $y2] [mirror_y $y1]] y1 y2 }
        rect m3 $join_x $y1 [expr {$bus_end($side,$bit) + 0.3}] $y2
        rect via2 $join_x $y1 [expr {$join_x + 0.3}] $y2
    }
    set y1 $vstart_y
    set y2 [expr {$vstart_y + $vstart_bar}]
    if {$side} { lassign [list [mirror_y $y2] [mirror_y $y1]] y1 y2 }
    rect m1 [expr {-$pitch_x}] $y1 [expr {$vstart_x + 0.6}] $y2

    set y1 [expr {$tap_y - 0.3}]
    set y2 [expr {$tap_y + 0.3}]
    if {$side} { lassign [list [mirror_y $y2] [mirror_y $y1]] y1 y2 }
    rect hvpsd $row_left $y1 $row_right $y2
    rect hvpsc [expr {$row_left + 0.2}] [expr {$y1 + 0.15}] [expr {$row_right - 0.2}] [expr {$y2 - 0.15}]
    rect m1 $row_left [expr {$y1 + 0.1}] [expr {$vss_x + 0.6}] [expr {$y2 - 0.1}]
    rect via1 $vss_x [expr {$y1 + 0.1}] [expr {$vss_x + 0.6}] [expr {$y2 - 0.1}]
}

# gate lines joining both rows at the left
set low_bus [expr {$bus_first - 0.15}]
set high_bus [mirror_y $low_bus]
for {set bit 0} {$bit < 8} {incr bit} {
    set join_x [expr {$row_left + $bit * 1.2}]
    set y1 [expr {$bus_first - $bit * $bus_step - 0.15}]
    rect m2 $join_x $y1 [expr {$join_x + 0.3}] [mirror_y $y1]
    port_label B$bit m2 $join_x [expr {$centre_y - 1.0}] [expr {$join_x + 0.3}] [expr {$centre_y + 1.0}]
}

# VSTART and VSS lines at the right
rect m1 [expr {$vstart_x + 0.6 - $vstart_riser}] $vstart_y [expr {$vstart_x + 0.6}] [mirror_y $vstart_y]
set vss_low [expr {$tap_y - 0.2}]
rect m2 $vss_x $vss_low [expr {$vss_x + 0.6}] [mirror_y $vss_low]

# tie the dummy ring to VSS from its lower right corner
set corner_x [expr {16 * $pitch_x}]
rect m5 [expr {$corner_x + 2.8}] [expr {-$pitch_y - 2.2}] [expr {$vss_x + 0.6}] [expr {-$pitch_y - 1.6}]
foreach via {via4 via3 via2} {
    rect $via $vss_x [expr {-$pitch_y - 2.2}] [expr {$vss_x + 0.6}] [expr {-$pitch_y - 1.6}]
}

# precharge switch at the right, two fingers around one drain
set pre_x [expr {$vss_x + 4.0}]
set pre_height 16.55
set pre_y [expr {$centre_y - $pre_height / 2.0}]
place $precharge_cell $pre_x $pre_y 1.96 $pre_height

# drain through a via column to the ramp stack on Metal3
set drain_x [expr {$pre_x + $finger_pitch + 0.05}]
set column_low [expr {$pre_y + 2.0}]
set column_high [expr {$pre_y + $pre_height - 2.0}]
rect m2 $drain_x $column_low [expr {$drain_x + 0.2}] $column_high
foreach via {via1 via2} {
    rect $via $drain_x [expr {$column_low + 0.05}] [expr {$drain_x + 0.2}] [expr {$column_high - 0.05}]
}
set stack_x [expr {$pre_x + 2.6}]
set stack_end [expr {$stack_x + 2.4}]
rect m3 $drain_x $column_low $stack_end $column_high
set stack_low [expr {$centre_y - 1.2}]
set stack_high [expr {$centre_y + 1.2}]
rect via3 $stack_x $stack_low $stack_end $stack_high
rect via4 $stack_x $stack_low $stack_end $stack_high
rect via5 [expr {$stack_x + 0.5}] [expr {$stack_low + 0.5}] [expr {$stack_end - 0.5}] [expr {$stack_high - 0.5}]
rect via6 $stack_x $stack_low $stack_end $stack_high

# both sources to VSTART at each end, on Metal2 across the drain
foreach level {0.8 15.15} {
    set y [expr {$pre_y + $level}]
    rect m1 $vstart_x $y [expr {$pre_x + 0.28}] [expr {$y + 0.6}]
    rect m2 [expr {$pre_x + 0.05}] $y [expr {$pre_x + 2 * $finger_pitch + 0.25}] [expr {$y + 0.6}]
    foreach k {0 2} {
        set px [expr {$pre_x + 0.05 + $k * $finger_pitch}]
        rect via1 $px [expr {$y + 0.1}] [expr {$px + 0.2}] [expr {$y + 0.5}]
    }
}

# ramp on TopMetal2 from the strips to the precharge drain
set ramp_right [expr {$stack_end + 0.3}]
rect m7 0 $ramp_low $ramp_right $ramp_high
rect m7 [expr {$stack_x - 0.3}] $stack_low $ramp_right $ramp_high

# precharge gate, and substrate ties below and above the fingers
set gate_x [expr {$pre_x + 0.15}]
rect m1 [expr {$gate_x - 0.05}] [expr {$pre_y - 0.06}] [expr {$gate_x + 0.35}] [expr {$pre_y + 0.26}]
rect m2 $gate_x [expr {$pre_y - 3.0}] [expr {$gate_x + 0.3}] [expr {$pre_y + 0.26}]
rect via1 $gate_x $pre_y [expr {$gate_x + 0.3}] [expr {$pre_y + 0.26}]
foreach tie_y [list [expr {$pre_y - 1.2}] [expr {$pre_y + $pre_height + 1.2}]] {
    rect hvpsd [expr {$pre_x - 0.3}] [expr {$tie_y - 0.3}] [expr {$pre_x + 2.3}] [expr {$tie_y + 0.3}]
    rect hvpsc [expr {$pre_x - 0.1}] [expr {$tie_y - 0.15}] [expr {$pre_x + 2.1}] [expr {$tie_y + 0.15}]
    rect m1 $vss_x [expr {$tie_y - 0.2}] [expr {$pre_x + 2.1}] [expr {$tie_y + 0.2}]
    rect via1 $vss_x [expr {$tie_y - 0.2}] [expr {$vss_x + 0.6}] [expr {$tie_y + 0.2}]
}

# port labels
port_label RAMP m7 [expr {$stack_x - 0.3}] [expr {$stack_low + 0.5}] $ramp_right [expr {$stack_low + 2.5}]
port_label PRE m2 $gate_x [expr {$pre_y - 3.0}] [expr {$gate_x + 0.3}] [expr {$pre_y - 2.0}]
port_label VSTART m1 $vstart_x [expr {$centre_y + 10.0}] [expr {$vstart_x + 0.6}] [expr {$centre_y + 12.0}]
port_label VSS m2 $vss_x [expr {$centre_y + 10.0}] [expr {$vss_x + 0.6}] [expr {$centre_y + 12.0}]

# write the layout
select top cell
puts "cdac bounding box [box values]"
set problems [feedback count]
for {set k 0} {$k < $problems && $k < 20} {incr k} {
    puts "feedback: [feedback find $k]"
}
gds write cdac_partial.gds
puts "cdac written to cdac_partial.gds"
quit -noprompt
