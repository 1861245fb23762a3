# Drawing helpers of the cell scripts

# Open an empty top cell
proc start_cell {name} {
    drc off
    units internal
    snap internal
    cellname rename (UNNAMED) $name
    load $name
}

# Convert um to internal units (5 nm)
proc iu {value} {
    return [expr {int(round($value * 200.0))}]
}

# Paint one rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values [iu $xa] [iu $ya] [iu $xb] [iu $yb]
    paint $layer
}

# Via1 with its long metal 1 side vertical (v) or horizontal (h)
proc via1 {x y {dir v}} {
    if {$dir eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.15}] [expr {$x + 0.18}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Generate one device cell per size and measure its diffusion
# The generator shifts the device off its origin when the top gate contact
# is left out, so the diffusion box is read back from the cell itself.
# contacts turns the top and bottom gate contacts on (1) or off (0).
proc device_cell {model w l nf {contacts {0 1}}} {
    global cells
    set key "$model $w $l $nf $contacts"
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    lassign $contacts top bottom
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model probe w $w l $l nf $nf \
        guard 0 topc $top botc $bottom
    set name [instance list celldef probe]
    select cell probe
    delete
    pushstack $name
    select top cell
    select area ndiff,pdiff,ndc,pdc,nfet,pfet,nfetlvt,pfetlvt
    set diff [select bbox]
    select clear
    popstack
    set llx [expr {[lindex $diff 0] / 200.0}]
    set lly [expr {[lindex $diff 1] / 200.0}]
    set urx [expr {[lindex $diff 2] / 200.0}]
    set ury [expr {[lindex $diff 3] / 200.0}]
    set width [expr {$urx - $llx}]
    set finger [expr {($width - 0.29) / $nf}]
    set cells($key) [dict create name $name width $width finger $finger llx $llx lly $lly \
        cx [expr {($llx + $urx) / 2.0}] cy [expr {($lly + $ury) / 2.0}]]
    return $cells($key)
}

# Place a device so that its diffusion is centred on (x, y)
proc place {inst model w l nf x y} {
    set cell [device_cell $model $w $l $nf]
    set child_x [iu [dict get $cell cx]]
    set child_y [iu [dict get $cell cy]]
    box values 0 0 0 0
    set use [getcell [dict get $cell name] child $child_x $child_y parent [iu $x] [iu $y]]
    select cell $use
    identify $inst
    select clear
    return $cell
}

# Place a device with its diffusion's lower left corner at (x, y)
proc place_corner {inst model w l nf x y {contacts {0 1}}} {
    set cell [device_cell $model $w $l $nf $contacts]
    box values 0 0 0 0
    set use [getcell [dict get $cell name] child [iu [dict get $cell llx]] [iu [dict get $cell lly]] \
        parent [iu $x] [iu $y]]
    select cell $use
    identify $inst
    select clear
}

# Row tracks: look up the track of a net in a row band of the global rows,
# note a point on it, and give its y
proc track_of {row band net} {
    global rows
    set index 0
    foreach nets [dict get $rows $row $band] {
        foreach item $nets {
            if {[lindex [split $item :] 0] eq $net} {
                return $index
            }
        }
        incr index
    }
    error "$row: net $net has no $band track"
}

proc add_point {row band net x} {
    global points
    set key [list $row $band [track_of $row $band $net] $net]
    lappend points($key) $x
}

proc track_y {row band net} {
    global row_tracks
    return [dict get $row_tracks($row) $band [track_of $row $band $net]]
}

# Draw one side of a tap ring: diffusion, contacts, li and metal 1
proc ring_side {tap x1 y1 x2 y2} {
    set diff [expr {$tap eq "psub" ? "psd" : "nsd"}]
    set contact [expr {$tap eq "psub" ? "psc" : "nsc"}]
    if {$x1 == $x2} {
        rect $diff [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x1 + 0.205}] [expr {$y2 + 0.205}]
        rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
        rect $contact [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
        rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
        rect m1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x1 + 0.145}] [expr {$y2 + 0.145}]
    } else {
        rect $diff [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y1 + 0.205}]
        rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
        rect $contact [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
        rect mcon [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
        rect m1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y1 + 0.145}]
    }
}

# Label one port on metal in the top cell
proc port_label {name layer x y} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    label $name c $layer
    port make
}

# Write the layout, count the DRC errors and leave Magic
proc finish_cell {name out} {
    select top cell
    puts "$name: [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
    gds write $out
    puts "$name: wrote $out"
    drc euclidean on
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    puts "$name: Magic DRC (full) reports $errors errors"
    quit -noprompt
}
