# cdac layout

source design/layout/draw.tcl

set out build/layout/cdac.gds
set placement_out build/layout/cdac_placement.txt
puts "cdac: drawing into $out"

# Core of 32 x 32 switched units inside one ring of dummies
set side 32
set bits {9 8 7 6 5 4 3 2 1 0 d}

# Unit and spacings (um): capm square, plate enclosure, gap between
# plates of different nets, top-plate bar above the last row
set cap 1.0
set plate 0.14
set gap 1.5
set bar_width 1.0
set bar_gap [expr {$gap + $bar_width}]

# Track slots in every wire channel, left to right
# Bit 0 and the dummy share a slot, since no channel holds both.
set slots {9 8 7 6 5 4 3 2 1 {0 d}}
set track_pitch 0.4
set track_width 0.26
set track_margin 0.6
set channel [expr {2 * $track_margin + ([llength $slots] - 1) * $track_pitch + $track_width}]

# Keep 0.5 um between top-plate and vss metal 4, above the 0.4 um wide-metal rule
set m4_space 0.5

# Places set by hand, over the computed ones: row, column, bit
set fixed {
    15 15 1
    16 16 1
    15 16 0
    16 15 d
}

# Bits given the groups nearest the centre, in order
set near {3 3 2}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Capm with its contact up to metal 4
proc unit_cap {x y} {
    global cap
    rect mimcap $x $y [expr {$x + $cap}] [expr {$y + $cap}]
    rect mimcc [expr {$x + 0.08}] [expr {$y + 0.08}] [expr {$x + $cap - 0.08}] [expr {$y + $cap - 0.08}]
}

start_cell cdac

# Assign the places
# Each group holds four places mirrored in x and y about the centre. Groups
# go out from the centre, the nearest to the bits in near, every later one
# to the large bit furthest behind its share of the groups left.
set middle [expr {($side - 1) / 2.0}]
set groups {}
for {set row [expr {$side / 2}]} {$row < $side} {incr row} {
    for {set col [expr {$side / 2}]} {$col < $side} {incr col} {
        set dy [expr {$row - $middle}]
        set dx [expr {$col - $middle}]
        lappend groups [list [expr {hypot($dx, $dy)}] [expr {atan2($dy, $dx)}] $row $col]
    }
}
set groups [lsort -real -index 0 [lsort -real -index 1 $groups]]

# Leave the central group to the fixed places
set groups [lrange $groups 1 end]

set share {}
foreach bit {9 8 7 6 5 4} {
    dict set share $bit [expr {2 ** $bit / 4}]
}
set pool [expr {[llength $groups] - [llength $near]}]
set given [dict map {bit units} $share {expr 0}]
set order $near
for {set n 0} {$n < $pool} {incr n} {
    set best ""
    foreach bit [dict keys $share] {
        set behind [expr {[dict get $share $bit] * ($n + 1.0) / $pool - [dict get $given $bit]}]
        if {$best eq "" || $behind > $best_behind + 1e-9} {
            set best $bit
            set best_behind $behind
        }
    }
    dict incr given $best
    lappend order $best
}

# Placement table: bit_of(row,col) for the core, ring for the dummies
for {set row -1} {$row <= $side} {incr row} {
    for {set col -1} {$col <= $side} {incr col} {
        set bit_of($row,$col) ring
    }
}
foreach group $groups bit $order {
    lassign $group distance angle row col
    foreach r [list $row [expr {$side - 1 - $row}]] {
        foreach c [list $col [expr {$side - 1 - $col}]] {
            set bit_of($r,$c) $bit
        }
    }
}
foreach {row col bit} $fixed {
    set bit_of($row,$col) $bit
}

# Check the unit count of every bit
foreach bit $bits {
    set units_of($bit) 0
}
for {set row 0} {$row < $side} {incr row} {
    for {set col 0} {$col < $side} {incr col} {
        incr units_of($bit_of($row,$col))
    }
}
foreach bit $bits {
    set want [expr {$bit eq "d" ? 1 : 2 ** $bit}]
    if {$units_of($bit) != $want} {
        error "bit $bit has $units_of($bit) units, not $want"
    }
}

# Write the placement
file mkdir [file dirname $placement_out]
set handle [open $placement_out w]
puts $handle "# row col bit (row 0 at the bottom, ports below it; ring = dummy on vss)"
for {set row -1} {$row <= $side} {incr row} {
    for {set col -1} {$col <= $side} {incr col} {
        puts $handle "$row $col $bit_of($row,$col)"
    }
}
close $handle
puts "cdac: wrote $placement_out"

# Column and row origins (lower left of each capm)
# Columns pair up about a wire channel: even columns tap right, odd ones left.
set x 0.0
for {set col -1} {$col <= $side} {incr col} {
    set col_x($col) $x
    set next [expr {$col >= 0 && $col % 2 == 0 && $col < $side - 1 ? $channel : $gap}]
    set x [expr {$x + $cap + $next}]
}
set y 0.0
for {set row -1} {$row <= $side} {incr row} {
    set row_y($row) $y
    set y [expr {$y + $cap + ($row == $side - 1 ? $bar_gap : $gap)}]
}
set left [expr {$col_x(-1) - $plate}]
set right [expr {$col_x($side) + $cap + $plate}]
set top_edge [expr {$row_y($side) + $cap + $plate}]

# Slot centres in the channel right of each even column
proc slot_x {col bit} {
    global col_x cap track_margin track_width track_pitch slots
    set index [lsearch -exact [lmap slot $slots {expr {$bit in $slot}}] 1]
    return [expr {$col_x($col) + $cap + $track_margin + $track_width / 2.0 + $index * $track_pitch}]
}

# Bits in each channel, checking that no slot holds two
for {set col 0} {$col < $side} {incr col 2} {
    set present {}
    for {set row 0} {$row < $side} {incr row} {
        foreach c [list $col [expr {$col + 1}]] {
            if {$bit_of($row,$c) ni $present} {lappend present $bit_of($row,$c)}
        }
    }
    foreach slot $slots {
        set held {}
        foreach bit $slot {
            if {$bit in $present} {lappend held $bit}
        }
        if {[llength $held] > 1} {
            error "channel $col: bits $held share one slot"
        }
    }
    set channel_bits($col) $present
}

# Draw the switched units
# A unit's plate reaches into its channel for a via2, and a metal 2 stub
# runs across the channel to its bit's track. The two columns of a pair
# use stubs 0.56 um apart so that they never meet. The plate reaches past
# the edge of the vss shield, so no stub lies bare beside a strip.
set tap_reach [expr {$m4_space + 0.1}]
set stub_offset 0.28
puts "cdac: drawing [expr {$side * $side}] switched units, channel $channel um"
for {set row 0} {$row < $side} {incr row} {
    for {set col 0} {$col < $side} {incr col} {
        set bit $bit_of($row,$col)
        set x $col_x($col)
        set y $row_y($row)
        unit_cap $x $y
        set pair [expr {$col - $col % 2}]
        set xs [slot_x $pair $bit]
        if {$col % 2 == 0} {
            set ys [expr {$y + $cap / 2.0 + $stub_offset}]
            rect m3 [expr {$x - $plate}] [expr {$y - $plate}] [expr {$x + $cap + $tap_reach}] [expr {$y + $cap + $plate}]
            rect via2 [expr {$x + $cap + 0.1}] [expr {$ys - 0.14}] [expr {$x + $cap + 0.38}] [expr {$ys + 0.14}]
            rect m2 [expr {$x + $cap + 0.05}] [expr {$ys - 0.15}] [expr {$xs + 0.18}] [expr {$ys + 0.15}]
        } else {
            set ys [expr {$y + $cap / 2.0 - $stub_offset}]
            rect m3 [expr {$x - $tap_reach}] [expr {$y - $plate}] [expr {$x + $cap + $plate}] [expr {$y + $cap + $plate}]
            rect via2 [expr {$x - 0.38}] [expr {$ys - 0.14}] [expr {$x - 0.1}] [expr {$ys + 0.14}]
            rect m2 [expr {$x - 0.05}] [expr {$ys - 0.15}] [expr {$xs - 0.18}] [expr {$ys + 0.15}]
        }
        via1 $xs $ys
    }
}

# Draw the ring: capms under one metal 3 frame and one metal 4 frame
# The metal 4 frame breaks at the top centre for the top-plate lead.
set ring_bottom $row_y(-1)
set ring_top $row_y($side)
foreach r [list -1 $side] {
    for {set col -1} {$col <= $side} {incr col} {
        unit_cap $col_x($col) $row_y($r)
    }
}
foreach c [list -1 $side] {
    for {set row 0} {$row < $side} {incr row} {
        unit_cap $col_x($c) $row_y($row)
    }
}
set lead_x [expr {($col_x([expr {$side / 2 - 1}]) + $cap + $col_x([expr {$side / 2}])) / 2.0}]
foreach layer {m3 m4} {
    rect $layer $left [expr {$ring_bottom - $plate}] $right [expr {$ring_bottom + $cap + $plate}]
    rect $layer $left [expr {$ring_bottom - $plate}] [expr {$col_x(-1) + $cap + $plate}] $top_edge
    rect $layer [expr {$col_x($side) - $plate}] [expr {$ring_bottom - $plate}] $right $top_edge
}
rect m3 $left [expr {$ring_top - $plate}] $right $top_edge
rect m4 $left [expr {$ring_top - $plate}] [expr {$col_x([expr {$side / 2 - 1}]) + $cap}] $top_edge
rect m4 $col_x([expr {$side / 2}]) [expr {$ring_top - $plate}] $right $top_edge

# Join the frames with a via3 in every gap between ring units
for {set col -1} {$col < $side} {incr col} {
    set xv [expr {($col_x($col) + $cap + $col_x([expr {$col + 1}])) / 2.0}]
    via3 $xv [expr {$ring_bottom + $cap / 2.0}]
    if {$col != $side / 2 - 1} {
        via3 $xv [expr {$ring_top + $cap / 2.0}]
    }
}
for {set row -1} {$row < $side} {incr row} {
    set yv [expr {($row_y($row) + $cap + $row_y([expr {$row + 1}])) / 2.0}]
    via3 [expr {$col_x(-1) + $cap / 2.0}] $yv
    via3 [expr {$col_x($side) + $cap / 2.0}] $yv
}

# Top plate: one metal 4 strip over each column, a bar above the last row
# and a lead through the ring
puts "cdac: drawing the top plate"
# The strips run as far past the end rows as the ring allows, and the bar
# keeps the same distance, so the end rows see nearly the plate coupling of
# the inner ones.
set overrun [expr {$gap - $plate - $m4_space}]
set strip_bottom [expr {$row_y(0) - $overrun}]
set bar_bottom [expr {$row_y([expr {$side - 1}]) + $cap + $overrun}]
set bar_top [expr {$bar_bottom + $bar_width}]
for {set col 0} {$col < $side} {incr col} {
    rect m4 $col_x($col) $strip_bottom [expr {$col_x($col) + $cap}] $bar_top
}
rect m4 $col_x(0) $bar_bottom [expr {$col_x([expr {$side - 1}]) + $cap}] $bar_top
rect m4 [expr {$lead_x - 0.24}] $bar_bottom [expr {$lead_x + 0.24}] $top_edge

# Ports below the ring: one metal 2 bus per bit, metal 1 leads to the edge
set bus_y {}
set y [expr {$ring_bottom - $plate - 0.75}]
foreach bit $bits {
    dict set bus_y $bit $y
    set y [expr {$y - 0.5}]
}
set bottom_edge [expr {$y - 0.35}]

# Leads sit in the plain gaps about the centre, one per bit
set first_gap [expr {$side / 2 - [llength $bits] / 2 * 2 - 1}]
set index 0
foreach bit $bits {
    set col [expr {$first_gap + 2 * $index}]
    dict set lead $bit [expr {($col_x($col) + $cap + $col_x([expr {$col + 1}])) / 2.0}]
    incr index
}

# Bit tracks: metal 1 in the slots, from the last row down to the bus
# Every track runs the full height, so the tracks of one bit are alike.
puts "cdac: drawing the bit tracks"
set track_top [expr {$row_y([expr {$side - 1}]) + $cap / 2.0 + $stub_offset + 0.18}]
foreach bit $bits {
    set xs_all [list [dict get $lead $bit]]
    set yb [dict get $bus_y $bit]
    for {set col 0} {$col < $side} {incr col 2} {
        if {$bit ni $channel_bits($col)} continue
        set xs [slot_x $col $bit]
        rect m1 [expr {$xs - $track_width / 2.0}] [expr {$yb - 0.18}] [expr {$xs + $track_width / 2.0}] $track_top
        via1 $xs $yb
        lappend xs_all $xs
    }
    set xl [expr {[tcl::mathfunc::min {*}$xs_all] - 0.18}]
    set xr [expr {[tcl::mathfunc::max {*}$xs_all] + 0.18}]
    rect m2 $xl [expr {$yb - 0.15}] $xr [expr {$yb + 0.15}]
    set xf [dict get $lead $bit]
    via1 $xf $yb
    rect m1 [expr {$xf - 0.15}] $bottom_edge [expr {$xf + 0.15}] [expr {$yb + 0.18}]
}

# Guards: a vss metal 1 track at each side of every channel
# Magic couples the strip edge to the outermost track of a channel in spite
# of the metal 4 shield above it, so a guard takes that place. Each guard
# drops to the ring's metal 3 frame through a via1 and a via2.
set guard_offset 0.33
set guard_y [expr {$ring_bottom + $cap / 2.0}]
for {set col 0} {$col < $side} {incr col 2} {
    set xa [expr {$col_x($col) + $cap + $guard_offset}]
    set xb [expr {$col_x([expr {$col + 1}]) - $guard_offset}]
    foreach xg [list $xa $xb] {
        rect m1 [expr {$xg - 0.1}] [expr {$guard_y - 0.18}] [expr {$xg + 0.1}] $track_top
        via1 $xg $guard_y
        rect m2 [expr {$xg - 0.14}] [expr {$guard_y - 0.15}] [expr {$xg + 0.14}] [expr {$guard_y + 0.5}]
        rect via2 [expr {$xg - 0.14}] [expr {$guard_y + 0.16}] [expr {$xg + 0.14}] [expr {$guard_y + 0.44}]
    }
}

# Shields: vss metal 4 over every wire channel and over the buses
for {set col 0} {$col < $side} {incr col 2} {
    set xa [expr {$col_x($col) + $cap + $m4_space}]
    set xb [expr {$col_x([expr {$col + 1}]) - $m4_space}]
    rect m4 $xa $ring_bottom $xb [expr {$bar_bottom - $m4_space}]
}
rect m4 $left $bottom_edge $right $ring_bottom

# Label the ports
puts "cdac: labelling ports"
port_label top m4 $lead_x [expr {$top_edge - 0.3}]
foreach bit $bits {
    port_label b$bit m1 [dict get $lead $bit] [expr {$bottom_edge + 0.3}]
}
port_label vss m4 [expr {($left + $right) / 2.0}] [expr {$bottom_edge + 0.3}]


# Write the layout and count the DRC errors
finish_cell cdac $out
