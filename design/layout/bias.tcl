# bias layout

source design/layout/draw.tcl

# Device sizes from the schematic: model, total W and L (um), nf
set sizes {
    N0  nfet_01v8      20   1   2
    N1  nfet_01v8      20   1   2
    N2  nfet_01v8      5    1   1
    C1  nfet_01v8      10   8   1
    N3  nfet_01v8      1    8   1
    P1  pfet_01v8      10   1   2
    P3  pfet_01v8      2.5  1   1
    P2  pfet_01v8_lvt  1    4   1
}

# Mirror strips: the device on each finger (- for a dummy) and the nets of
# the stripes from left to right
# N0 takes the outer fingers and N1 the inner ones about shared sources, so
# the two share a centroid and the strip ends on drains. Every dummy has its
# gate on the net of both its terminals, because LVS drops a device only when
# its source, drain and gate are one net.
set strips {
    nmirror {{- N0 N1 N1 N0 -} {ibias ibias vss vbp vss ibias ibias}}
    n2      {{- N2 -}          {vss vss vcasp vcasp}}
    pmirror {{- P1 P1 -}       {vdd vdd vbp vdd vdd}}
    p3      {{- P3 -}          {vcasn vcasn vdd vdd}}
}
set gate_net {N0 ibias N1 ibias N2 ibias P1 vbp P3 vbp}

# Filter resistor: R1 as segments in series
set resistor_length 100
set resistor_segments 4

set out build/layout/bias.gds
puts "bias: drawing into $out"

# Grid and routing pitches (um)
set pitch 0.7
set device_gap 0.6
set ring_margin 0.8
set group_gap 2.0

foreach {key model width length fingers} $sizes {
    set size($key) [list $model $width $length $fingers]
}

start_cell bias

# Unit, stripes and gates of one mirror strip
# Every device must keep its schematic finger width and count, because the
# models bin on the finger width and the strips mirror into other cells.
proc strip {name} {
    global strips size gate_net
    lassign [dict get $strips $name] owners stripes
    set gates {}
    set finger {}
    set index 0
    foreach key $owners {
        set left [lindex $stripes $index]
        set right [lindex $stripes [incr index]]
        if {$key eq "-"} {
            if {$left ne $right} {
                error "$name: dummy $index sits between $left and $right"
            }
            lappend gates $left
            continue
        }
        lappend gates [dict get $gate_net $key]
        lassign $size($key) model width length fingers
        set w [expr {$width / double($fingers)}]
        if {$finger ne "" && abs($w - $finger) > 1e-6} {
            error "$name: $key has $w um fingers, others $finger um"
        }
        set finger $w
    }

    # Check each device's finger count against the schematic
    foreach key [lsort -unique $owners] {
        if {$key eq "-"} continue
        set count [llength [lsearch -all $owners $key]]
        if {$count != [lindex $size($key) 3]} {
            error "$name: $key drawn with $count fingers, schematic nf = [lindex $size($key) 3]"
        }
    }
    set unit [list $model $finger $length [llength $owners]]
    return [list $unit $stripes $gates]
}

# Unit of a device drawn as in the schematic
proc unit {key} {
    global size
    lassign $size($key) model width length fingers
    return [list $model [expr {$width / double($fingers)}] $length $fingers]
}

foreach name [dict keys $strips] {
    lassign [strip $name] ${name}_unit ${name}_stripes ${name}_gates
}
set c1_unit [unit C1]
set n3_unit [unit N3]
set p2_unit [unit P2]

# Row descriptions
# center, right and left: device lists {instance unit stripe-nets gate-nets},
# right and left devices placed outward from the axis.
# gate and sd: tracks from the device outward; each lists the nets on it.
# over: the source and drain tracks run over the devices.
# A power net marked :L or :R also runs to the ring on that side.
# The resistor row holds R1 alone, its two ends on the sd tracks.
set rows {
    n_resistor {
        resistor r1
        gate {}
        sd {{ibias} {vbn}}
    }
    n_mirror {
        over 1
        center {{nmirror nmirror_unit nmirror_stripes nmirror_gates}}
        left {{c1 c1_unit {vss vss} {vbn}}}
        right {{n2 n2_unit n2_stripes n2_gates} {n3 n3_unit {vcasn vss} {vcasn}}}
        gate {{vbn vcasn} {ibias} {vss:L vcasp}}
        sd {{vss:L vss:R} {ibias vcasn} {vbp} {vcasp}}
    }
    p_mirror {
        over 1
        center {{pmirror pmirror_unit pmirror_stripes pmirror_gates}}
        left {{p3 p3_unit p3_stripes p3_gates}}
        right {{p2 p2_unit {vdd vcasp} {vcasp}}}
        gate {{vbp vcasp} {vdd:R} {vcasn}}
        sd {{vdd:R vdd:L} {vbp} {vcasn} {vcasp}}
    }
}

# Guard-ring groups, bottom to top: tap type and rows
# C1, N2 and N3 share the mirror row, because with a third NMOS row the
# middle of the p-tap ring lies over 15 um from every tap (LU.2).
set groups {
    nmos psub {n_resistor n_mirror}
    pmos nwell {p_mirror}
}

# Resolve the names of units, stripes and gates in a device entry
proc resolve {field} {
    if {[regexp {_(unit|stripes|gates)$} $field]} {
        return [set ::$field]
    }
    return $field
}

# Generate the resistor segments and measure one
# The generator draws the segments side by side, unconnected, each with a
# contact head at both ends. Turned by 90 degrees they lie along x.
set segment_length [expr {double($resistor_length) / $resistor_segments}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 probe l $segment_length \
    nx $resistor_segments guard 0
set resistor_cell [instance list celldef probe]
select cell probe
delete
pushstack $resistor_cell
select top cell
select area ppres,xpc
set body [select bbox]
select clear
popstack
set resistor_cx [expr {([lindex $body 0] + [lindex $body 2]) / 2}]
set resistor_cy [expr {([lindex $body 1] + [lindex $body 3]) / 2}]
set resistor_half_x [expr {([lindex $body 3] - [lindex $body 1]) / 400.0}]
set resistor_half_y [expr {([lindex $body 2] - [lindex $body 0]) / 400.0}]
set resistor_pitch [expr {(2.0 * $resistor_half_y - 0.35) / ($resistor_segments - 1)}]
set head_outer $resistor_half_x
set head_inner [expr {$head_outer - 2.1}]

# The resistor implant, written to GDS only, reaches past the poly
set implant_side 0.46
set implant_end 0.2
puts "bias: R1 as $resistor_segments segments of L = $segment_length um, pitch $resistor_pitch um"

# Place the rows of every group, bottom to top
set cursor 0.0
set extent(left) 0.0
set extent(right) 0.0
foreach {group tap group_rows} $groups {
    set ring_bottom($group) $cursor
    set cursor [expr {$cursor + $ring_margin}]
    foreach row $group_rows {
        set spec [dict get $rows $row]
        set gate_tracks [dict get $spec gate]
        set sd_tracks [dict get $spec sd]

        # Place the resistor clear of the ring and the rows above
        if {[dict exists $spec resistor]} {
            set cy [expr {$cursor + 0.2 + $implant_side + $resistor_half_y}]
            set track_y {}
            dict set track_y sd 0 [expr {$cy - $resistor_half_y + 0.175}]
            dict set track_y sd 1 [expr {$cy + $resistor_half_y - 0.175}]
            set row_y($row) $cy
            set row_tracks($row) $track_y
            set row_devices($row) {}
            foreach side {left right} {
                set extent($side) [expr {max($extent($side), $head_outer + $implant_end)}]
            }
            set cursor [expr {$cy + $resistor_half_y + $implant_side + 0.6}]
            continue
        }

        # Lay the devices out from the axis
        set placed {}
        set inner 0.0
        foreach entry [dict get $spec center] {
            lassign $entry inst unit_name stripes gates
            set unit [resolve $unit_name]
            set cell [device_cell {*}$unit]
            lappend placed [list $inst $unit 0.0 [resolve $stripes] [resolve $gates]]
            set inner [expr {[dict get $cell width] / 2.0}]
        }
        foreach side {right left} sign {1 -1} {
            set edge [expr {$inner > 0 ? $inner : -$device_gap / 2.0}]
            foreach entry [dict get $spec $side] {
                lassign $entry inst unit_name stripes gates
                set unit [resolve $unit_name]
                set half [expr {[dict get [device_cell {*}$unit] width] / 2.0}]
                set x [expr {$edge + $device_gap + $half}]
                set edge [expr {$x + $half}]
                lappend placed [list $inst $unit [expr {$sign * $x}] [resolve $stripes] [resolve $gates]]
            }
            set reach($side) $edge
        }
        foreach side {left right} {
            set extent($side) [expr {max($extent($side), $inner, $reach($side))}]
        }

        # Find the row centre from the gate tracks below it
        set gate_reach 0.0
        foreach entry $placed {
            lassign [lindex $entry 1] model w
            set g [expr {[string match p* $model] ? 0.32 : 0.275}]
            set gate_reach [expr {max($gate_reach, $w / 2.0 + $g + 0.115)}]
        }
        set gate_count [llength $gate_tracks]
        set first_gate [expr {$cursor + 0.35 + ($gate_count - 1) * $pitch}]
        set cy [expr {$first_gate + 0.4 + $gate_reach}]
        set wmax 0.0
        set wmin 1e9
        foreach entry $placed {
            set wmax [expr {max($wmax, [lindex $entry 1 1])}]
            set wmin [expr {min($wmin, [lindex $entry 1 1])}]
        }

        # Run the source and drain tracks over the devices where the shortest
        # one is tall enough, otherwise above them
        if {[dict exists $spec over]} {
            set first_sd [expr {$cy - $wmin / 2.0 + 0.25}]
        } else {
            set first_sd [expr {$cy + $wmax / 2.0 + 0.4}]
        }

        set track_y {}
        set index 0
        foreach nets $gate_tracks {
            dict set track_y gate $index [expr {$first_gate - $index * $pitch}]
            incr index
        }
        set index 0
        foreach nets $sd_tracks {
            dict set track_y sd $index [expr {$first_sd + $index * $pitch}]
            incr index
        }
        set row_y($row) $cy
        set row_tracks($row) $track_y
        set row_devices($row) $placed
        set last_sd [expr {$first_sd + ([llength $sd_tracks] - 1) * $pitch}]
        set cursor [expr {max($last_sd + 0.35, $cy + $wmax / 2.0 + 0.2)}]
    }
    set ring_top($group) [expr {$cursor + $ring_margin}]
    set cursor [expr {$ring_top($group) + $group_gap}]
}

# Ring sides, set by the widest row on each side, and the strap slots inside them
set xl [expr {-$extent(left) - 1.2}]
set xr [expr {$extent(right) + 1.2}]
for {set i 0} {$i < 3} {incr i} {
    lappend slot(-1) [expr {$xl + 0.85 + 0.8 * $i}]
    lappend slot(1) [expr {$xr - 0.85 - 0.8 * $i}]
}
puts [format "bias: devices span %.2f um left and %.2f um right of the axis, rings at %.2f and %.2f um" \
    $extent(left) $extent(right) $xl $xr]

# Place the devices and drop their terminals onto the tracks
puts "bias: placing devices"
foreach row [dict keys $rows] {
    set cy $row_y($row)
    foreach entry $row_devices($row) {
        lassign $entry inst unit x stripes gates
        lassign $unit model w l nf
        set cell [place $inst {*}$unit $x $cy]
        set finger [dict get $cell finger]
        if {[llength $stripes] != $nf + 1 || [llength $gates] != $nf} {
            error "$inst: $nf fingers, but [llength $stripes] stripes and [llength $gates] gates"
        }

        # Extend each source and drain to its track
        set x0 [expr {$x - $nf * $finger / 2.0}]
        for {set i 0} {$i <= $nf} {incr i} {
            set net [lindex $stripes $i]
            set xs [expr {$x0 + $i * $finger}]
            set yt [track_y $row sd $net]
            rect m1 [expr {$xs - 0.115}] $cy [expr {$xs + 0.115}] $yt
            via1 $xs $yt
            add_point $row sd $net $xs
        }

        # Take each gate down from its bottom contact to its track
        set g [expr {[string match p* $model] ? 0.32 : 0.275}]
        set pad [expr {$cy - $w / 2.0 - $g}]
        for {set j 0} {$j < $nf} {incr j} {
            set net [lindex $gates $j]
            set xg [expr {$x0 + ($j + 0.5) * $finger}]
            set yt [track_y $row gate $net]
            rect m1 [expr {$xg - 0.115}] $pad [expr {$xg + 0.115}] $yt
            via1 $xg $yt
            add_point $row gate $net $xg
        }
    }
}

# Place the resistor and join its segments in series
# Links alternate between the right and left heads, so that both ends of
# R1 come out on the left: ibias on the bottom segment, vbn on the top one.
set cy $row_y(n_resistor)
box values 0 0 0 0
set use [getcell $resistor_cell 90 child $resistor_cx $resistor_cy parent 0 [iu $cy]]
select cell $use
identify r1
select clear
set segment_y {}
for {set k 0} {$k < $resistor_segments} {incr k} {
    lappend segment_y [expr {$cy - $resistor_half_y + 0.175 + $k * $resistor_pitch}]
}
for {set k 0} {$k < $resistor_segments - 1} {incr k} {
    set side [expr {$k % 2 ? -1 : 1}]
    set ya [expr {[lindex $segment_y $k] - 0.125}]
    set yb [expr {[lindex $segment_y [expr {$k + 1}]] + 0.125}]
    rect m1 [expr {$side * ($head_outer - 0.05)}] $ya [expr {$side * ($head_outer - 0.6)}] $yb
}
if {$resistor_segments % 2} {
    error "R1: an odd number of segments leaves its ends on opposite sides"
}
set terminal_x [expr {-($head_inner + 0.5)}]
foreach net {ibias vbn} k [list 0 [expr {$resistor_segments - 1}]] {
    set y [lindex $segment_y $k]
    rect m1 [expr {$terminal_x - 0.19}] [expr {$y - 0.16}] [expr {$terminal_x + 0.19}] [expr {$y + 0.16}]
    via1 $terminal_x $y
    add_point n_resistor sd $net $terminal_x
}

# Vertical straps on metal 3: net, side, slot, the row bands joined,
# and the cell edge that the port reaches
set columns {
    vbp    -1 0 {n_mirror sd p_mirror sd p_mirror gate} top
    ibias  -1 1 {n_resistor sd n_mirror gate n_mirror sd} bottom
    vbn    -1 2 {n_resistor sd n_mirror gate} bottom
    vcasp   1 0 {n_mirror sd n_mirror gate p_mirror gate p_mirror sd} top
    vcasn   1 1 {n_mirror gate n_mirror sd p_mirror gate p_mirror sd} top
}

# Set the cell edges, with room below the ring to stagger the port labels
set edge_bottom [expr {$ring_bottom(nmos) - 1.8}]
set edge_top [expr {$ring_top(pmos) + 1.0}]

puts "bias: drawing straps"
set spans {}
foreach {net side index bands edge} $columns {
    set x [lindex $slot($side) $index]
    set ys {}
    foreach {row band} $bands {
        set y [track_y $row $band $net]
        add_point $row $band $net $x
        via2 $x $y
        lappend ys $y
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$edge eq "top"} {
        set y2 $edge_top
    } else {
        set y1 $edge_bottom
    }
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    foreach {other ox oy1 oy2} $spans {
        if {$other ne $net && abs($ox - $x) < 0.75 && $oy1 < $y2 + 0.3 && $y1 < $oy2 + 0.3} {
            error "straps $net and $other overlap at x = $x"
        }
    }
    lappend spans $net $x $y1 $y2
    set strap($net) [list $x $y1 $y2 $edge]
}

# Run the supply tracks out to the rings
# vss is strapped to the left spine and vdd to the right one.
set spine_points(vss) {}
set spine_points(vdd) {}
foreach key [array names points] {
    lassign $key row band index net
    foreach item [lindex [dict get $rows $row $band] $index] {
        lassign [split $item :] name side
        if {$name ne $net || $side eq ""} continue
        set x [expr {$side eq "L" ? $xl : $xr}]
        set y [dict get $row_tracks($row) $band $index]
        lappend points($key) $x
        via1 $x $y
        if {($net eq "vss" && $side eq "L") || ($net eq "vdd" && $side eq "R")} {
            via2 $x $y
            lappend spine_points($net) $y
        }
    }
}

# Draw the metal 2 tracks and check that nets sharing one do not touch
puts "bias: drawing tracks"
foreach key [lsort [array names points]] {
    lassign $key row band index net
    set x1 [expr {[tcl::mathfunc::min {*}$points($key)] - 0.18}]
    set x2 [expr {[tcl::mathfunc::max {*}$points($key)] + 0.18}]
    set y [dict get $row_tracks($row) $band $index]
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    set segment($key) [list $x1 $x2 $y]
    foreach other [array names segment] {
        lassign $other orow oband oindex onet
        if {$orow eq $row && $oband eq $band && $oindex == $index && $onet ne $net} {
            lassign $segment($other) ox1 ox2
            if {$ox1 < $x2 + 0.3 && $x1 < $ox2 + 0.3} {
                error "$row $band track $index: $net and $onet overlap"
            }
        }
    }
}

# Draw the guard rings and the n-well
puts "bias: drawing guard rings"
foreach {group tap group_rows} $groups {
    set yb $ring_bottom($group)
    set yt $ring_top($group)
    ring_side $tap $xl $yb $xl $yt
    ring_side $tap $xr $yb $xr $yt
    ring_side $tap $xl $yb $xr $yb
    ring_side $tap $xl $yt $xr $yt
    if {$tap eq "nwell"} {
        rect nwell [expr {$xl - 0.5}] [expr {$yb - 0.5}] [expr {$xr + 0.5}] [expr {$yt + 0.5}]
    }
}

# Run the supply spines on metal 3 out to the cell edge
set vss_y2 [expr {[tcl::mathfunc::max {*}$spine_points(vss)] + 0.2}]
set vdd_y1 [expr {[tcl::mathfunc::min {*}$spine_points(vdd)] - 0.2}]
rect m3 [expr {$xl - 0.2}] $edge_bottom [expr {$xl + 0.2}] $vss_y2
rect m3 [expr {$xr - 0.2}] $vdd_y1 [expr {$xr + 0.2}] $edge_top

# Label the ports at the strap ends
# Stagger the labels of neighbouring straps so that their names stay apart
puts "bias: labelling ports"
set strap(vdd) [list $xr 0 $edge_top top]
set strap(vss) [list $xl $edge_bottom 0 bottom]
foreach {name depth} {vdd 0.3 vss 0.3 ibias 1.1 vbn 0.3 vbp 0.3 vcasp 1.1 vcasn 1.9} {
    lassign $strap($name) x y1 y2 edge
    port_label $name m3 $x [expr {$edge eq "top" ? $y2 - $depth : $y1 + $depth}]
}


# Write the layout and count the DRC errors
finish_cell bias $out
