# comp_core layout

source design/layout/draw.tcl

# Device sizes from the schematics: model, total W and L (um), nf
set sizes {
    tail        nfet_01v8      32   1     4
    input       nfet_01v8_lvt  16   0.5   4
    fold        pfet_01v8      20   1     4
    casp        pfet_01v8_lvt  8    0.5   2
    casn        nfet_01v8      4    0.5   1
    mirror      nfet_01v8      4    1     1
    clamp       pfet_01v8_lvt  4    1     1
    az          pfet_01v8_lvt  6    1     1
    az_dummy    pfet_01v8_lvt  3    1     1
    eq          pfet_01v8_lvt  1    0.35  1
    ref_cas     pfet_01v8_lvt  2    0.5   1
    ref_casn    nfet_01v8      2    0.5   1
    ref_az      pfet_01v8_lvt  1    0.35  1
    ref_clamp   pfet_01v8_lvt  2    0.5   1
    sa_tail     nfet_01v8      2    0.15  1
    sa_in       nfet_01v8      2    0.3   1
    sa_ncross   nfet_01v8      1    0.15  1
    sa_pcross   pfet_01v8      1    0.15  1
    sa_reset    pfet_01v8      0.5  0.15  1
}

set out build/layout/comp_core.gds
puts "comp_core: drawing into $out"

# Grid and routing pitches (um)
set pitch 0.7
set device_gap 0.6
set ring_margin 0.8
set group_gap 2.0

foreach {key model width length fingers} $sizes {
    set size($key) [list $model $width $length $fingers]
}

start_cell comp_core

# Split each schematic device into the fingers that are drawn
# Each entry: model, finger width, L, fingers
proc unit {key {split 1}} {
    global size
    lassign $size($key) model width length fingers
    set drawn [expr {$fingers * $split}]
    return [list $model [expr {$width / double($drawn)}] $length $drawn]
}

# Fingers of a matched pair in one row, with a dummy at each end
proc matched_unit {key} {
    global size
    lassign $size($key) model width length fingers
    return [list $model [expr {$width / double($fingers)}] $length [expr {2 * $fingers + 2}]]
}

# Interleave two devices as ABBA units of two fingers, with a dummy at each end
# Returns the stripe and gate nets for one row of fingers.
proc abba {key common drain_a drain_b gate_a gate_b dummy_gate} {
    global size
    set fingers [lindex $size($key) 3]
    if {$fingers % 4 != 0} {
        error "$key: nf = $fingers is no multiple of 4, so no ABBA row"
    }
    set stripes [list $common $common]
    set gates [list $dummy_gate]
    for {set u 0} {$u < $fingers} {incr u} {
        set side [lindex {a b b a} [expr {$u % 4}]]
        lappend stripes [set drain_$side] $common
        lappend gates [set gate_$side] [set gate_$side]
    }
    lappend stripes $common
    lappend gates $dummy_gate
    return [list $stripes $gates]
}

# Row descriptions
# center, right and left: device lists {instance unit stripe-nets gate-nets}.
# Right devices are placed outward from the axis, left devices likewise, so
# that entries at the same index are mirror images.
# gate and sd: tracks from the device outward; each lists the nets on it.
# over: the source and drain tracks run over the devices.
# A power net marked :L or :R also runs to the ring on that side.
lassign [abba input tail f1 f2 vcmp inn tail] pair_stripes pair_gates
lassign [abba fold vdd f1 f2 vbp vbp vdd] fold_stripes fold_gates
set tail_stripes {}
set tail_gates {}
set tail_unit [unit tail 2]
for {set i 0} {$i <= [lindex $tail_unit 3]} {incr i} {
    lappend tail_stripes [expr {$i % 2 ? "tail" : "vss"}]
    if {$i > 0} {lappend tail_gates vbn}
}

set mirror_unit [unit mirror]
lset mirror_unit 3 2

set rows {
    n_tail {
        over 1
        center {{m0 tail_unit tail_stripes tail_gates}}
        right {} left {}
        gate {{vbn}}
        sd {{vss:L vss:R} {tail}}
    }
    n_pair {
        over 1
        center {{m1m2 pair_unit pair_stripes pair_gates}}
        right {} left {}
        gate {{vcmp} {inn} {tail}}
        sd {{tail} {f1} {f2}}
    }
    n_mirror {
        over 1
        center {{m9m10 mirror_unit {y1 vss y2} {mir mir}}}
        right {{m8 casn_unit {y2 pout} {vcasn}}}
        left {{m7 casn_unit {mir y1} {vcasn}} {ref_m2 ref_casn_unit {pref pref} {vss}}}
        gate {{vcasn} {mir} {vss:L}}
        sd {{y1 y2} {vss:L} {pref pout} {mir}}
    }
    p_fold {
        over 1
        center {{m3m4 fold_unit fold_stripes fold_gates}}
        right {} left {}
        gate {{vbp} {vdd:R}}
        sd {{vdd:R} {f1} {f2}}
    }
    p_cascode {
        over 1
        center {}
        right {{m6 casp_unit {f2 pout f2} {vcasp vcasp}} {m11 clamp_unit {pout vss} {vcml}}}
        left {{m5 casp_unit {f1 mir f1} {vcasp vcasp}} {ref_m4 ref_clamp_unit {pref pref} {vdd}}
              {ref_m1 ref_cas_unit {pref pref} {vdd}}}
        gate {{vcasp} {vdd:L vcml}}
        sd {{f1 f2} {mir vss} {pref pout}}
    }
    p_switch {
        center {}
        right {{eqo eq_unit {vcml pout} {eqb}} {az_m1 az_unit {pout top} {azb}}
               {az_m2 az_dummy_unit {top top} {azd}}}
        left {{eqr eq_unit {pref vcml} {eqb}} {ref_m3 ref_az_unit {pref pref} {vdd}}}
        gate {{eqb azb azd vdd:L}}
        sd {{pref pout} {vcml} {top}}
    }
    l_nmos {
        center {}
        right {{sa_m0a sa_tail_unit {vss s} {lclk}} {sa_m1 sa_in_unit {s dn} {pout}}
               {sa_m3 sa_ncross_unit {dn outn} {outp}}}
        left {{sa_m0b sa_tail_unit {s vss} {lclk}} {sa_m2 sa_in_unit {dp s} {pref}}
              {sa_m4 sa_ncross_unit {outp dp} {outn}}}
        gate {{pref pout} {lclk} {outp} {outn}}
        sd {{s} {vss:L} {dp dn} {outp outn}}
    }
    l_pmos {
        center {}
        right {{sa_m5 sa_pcross_unit {vdd outn} {outp}} {sa_m7 sa_reset_unit {outn vdd} {lclk}}
               {sa_m9 sa_reset_unit {vdd dn} {lclk}}}
        left {{sa_m6 sa_pcross_unit {outp vdd} {outn}} {sa_m8 sa_reset_unit {vdd outp} {lclk}}
              {sa_m10 sa_reset_unit {dp vdd} {lclk}}}
        gate {{lclk} {outp} {outn}}
        sd {{vdd:R} {outp outn} {dp dn}}
    }
}

# Guard-ring groups, bottom to top: tap type and rows
set groups {
    preamp_n psub {n_tail n_pair n_mirror}
    preamp_p nwell {p_fold p_cascode p_switch}
    latch_n psub {l_nmos}
    latch_p nwell {l_pmos}
}

# Units of every size key
set pair_unit [matched_unit input]
set fold_unit [matched_unit fold]
foreach key {casp casn clamp az az_dummy eq ref_cas ref_casn ref_az ref_clamp
             sa_in sa_ncross sa_pcross sa_reset} {
    set ${key}_unit [unit $key]
}
set sa_tail_unit [unit sa_tail 2]
lset sa_tail_unit 3 1

# Resolve the names of units, stripes and gates in a device entry
proc resolve {field} {
    if {[regexp {_(unit|stripes|gates)$} $field]} {
        return [set ::$field]
    }
    return $field
}

# Place the rows of every group, bottom to top
set cursor 0.0
set extent 0.0
foreach {group tap group_rows} $groups {
    set ring_bottom($group) $cursor
    set cursor [expr {$cursor + $ring_margin}]
    foreach row $group_rows {
        set spec [dict get $rows $row]
        set gate_tracks [dict get $spec gate]
        set sd_tracks [dict get $spec sd]

        # Lay the devices out from the axis, mirror pairs at equal offsets
        set placed {}
        set center [dict get $spec center]
        set inner 0.0
        foreach entry $center {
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
            set extent [expr {max($extent, $edge)}]
        }
        set extent [expr {max($extent, $inner)}]

        # Find the row centre from the gate tracks below it
        set reach 0.0
        foreach entry $placed {
            lassign [lindex $entry 1] model w
            set g [expr {[string match p* $model] ? 0.32 : 0.275}]
            set reach [expr {max($reach, $w / 2.0 + $g + 0.115)}]
        }
        set gate_count [llength $gate_tracks]
        set first_gate [expr {$cursor + 0.35 + ($gate_count - 1) * $pitch}]
        set cy [expr {$first_gate + 0.4 + $reach}]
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

# Ring sides and the columns inside them
set ring_x [expr {$extent + 1.2}]
set xl [expr {-$ring_x}]
set xr $ring_x
set slot {}
for {set i 0} {$i < 4} {incr i} {
    lappend slot [expr {$ring_x - 0.85 - 0.8 * $i}]
}
puts "comp_core: devices span +/-$extent um, rings at +/-$ring_x um"

# Place the devices and drop their terminals onto the tracks
puts "comp_core: placing devices"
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

        # Extend each source and drain up to its track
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

# Vertical straps on metal 3: net, side, slot, and the row bands joined
set columns {
    pref  -1 0 {n_mirror sd p_cascode sd p_switch sd l_nmos gate}
    pout   1 0 {n_mirror sd p_cascode sd p_switch sd l_nmos gate}
    f1    -1 1 {n_pair sd p_fold sd p_cascode sd}
    f2     1 1 {n_pair sd p_fold sd p_cascode sd}
    mir   -1 2 {n_mirror sd n_mirror gate p_cascode sd}
    vss    1 2 {n_mirror sd p_cascode sd}
    tail  -1 3 {n_tail sd n_pair gate n_pair sd}
    tail   1 3 {n_tail sd n_pair gate n_pair sd}
    vcml   0 0 {p_cascode gate p_switch sd}
    outp  -1 3 {l_nmos sd l_nmos gate l_pmos sd l_pmos gate}
    outn   1 3 {l_nmos sd l_nmos gate l_pmos sd l_pmos gate}
    dp    -1 2 {l_nmos sd l_pmos sd}
    dn     1 2 {l_nmos sd l_pmos sd}
    lclk   0 0 {l_nmos gate l_pmos gate}
}

puts "comp_core: drawing straps"
set spans {}
foreach {net side index bands} $columns {
    set x [expr {$side * [lindex $slot $index]}]
    set ys {}
    foreach {row band} $bands {
        set y [track_y $row $band $net]
        add_point $row $band $net $x
        via2 $x $y
        lappend ys $y
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]

    # Bring the latch clock out at the top edge
    if {$net eq "lclk"} {
        set y2 [expr {$ring_top(latch_p) + 1.0}]
        set lclk_top $y2
    }
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    foreach {other ox oy1 oy2} $spans {
        if {$other ne $net && abs($ox - $x) < 0.75 && $oy1 < $y2 + 0.3 && $y1 < $oy2 + 0.3} {
            error "straps $net and $other overlap at x = $x"
        }
    }
    lappend spans $net $x $y1 $y2
    set strap($net) [list $x $y1 $y2]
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

# Give each net of a matched pair the mirror image of its partner's track
foreach {first second} {pout pref dn dp outn outp} {
    foreach key [array names points [list * * * $first]] {
        lassign $key row band
        set other [lsearch -inline [array names points] [list $row $band * $second]]
        if {$other eq ""} continue
        set ends [list [tcl::mathfunc::min {*}$points($key)] [tcl::mathfunc::max {*}$points($key)]]
        set other_ends [list [tcl::mathfunc::min {*}$points($other)] [tcl::mathfunc::max {*}$points($other)]]
        foreach x $other_ends {lappend points($key) [expr {-$x}]}
        foreach x $ends {lappend points($other) [expr {-$x}]}
    }
}

# Draw the metal 2 tracks and check that nets sharing one do not touch
puts "comp_core: drawing tracks"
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

# Draw the guard rings and n-wells
puts "comp_core: drawing guard rings"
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

# Join the rings with the supply spines on metal 3
set vss_y1 [expr {[tcl::mathfunc::min {*}$spine_points(vss)] - 0.2}]
set vss_y2 [expr {[tcl::mathfunc::max {*}$spine_points(vss)] + 0.2}]
set vdd_y1 [expr {[tcl::mathfunc::min {*}$spine_points(vdd)] - 0.2}]
set vdd_y2 [expr {[tcl::mathfunc::max {*}$spine_points(vdd)] + 0.2}]
rect m3 [expr {$xl - 0.2}] $vss_y1 [expr {$xl + 0.2}] $vss_y2
rect m3 [expr {$xr - 0.2}] $vdd_y1 [expr {$xr + 0.2}] $vdd_y2

# Label the ports
puts "comp_core: labelling ports"
foreach {name row band} {
    vbn n_tail gate  vcmp n_pair gate  inn n_pair gate  vcasn n_mirror gate
    vbp p_fold gate  vcasp p_cascode gate  eqb p_switch gate  azb p_switch gate
    azd p_switch gate  top p_switch sd
} {
    set key [list $row $band [track_of $row $band $name] $name]
    lassign $segment($key) x1 x2 y
    port_label $name m2 [expr {($x1 + $x2) / 2.0}] $y
}
foreach name {vcml outp outn} {
    lassign $strap($name) x y1 y2
    port_label $name m3 $x [expr {($y1 + $y2) / 2.0}]
}
port_label lclk m3 0.0 [expr {$lclk_top - 0.3}]
port_label vss m3 $xl [expr {($vss_y1 + $vss_y2) / 2.0}]
port_label vdd m3 $xr [expr {($vdd_y1 + $vdd_y2) / 2.0}]


# Write the layout and count the DRC errors
finish_cell comp_core $out
