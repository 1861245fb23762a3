# azsw layout

# Device sizes from the schematic (um)
set devices {
    M1 pfet_01v8_lvt 6 1 1
    M2 pfet_01v8_lvt 3 1 1
}

set out build/layout/azsw.gds
puts "azsw: drawing into $out"

drc off
units internal
snap internal
cellname rename (UNNAMED) azsw
load azsw

# Convert um to internal units (5 nm)
proc iu {value} {
    return [expr {int(round($value * 200.0))}]
}

# Paint one rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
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

# Draw a metal 2 track between two x
proc track {x1 x2 y} {
    rect m2 [expr {min($x1, $x2) - 0.18}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.18}] [expr {$y + 0.15}]
}

# Place a device with its diffusion's lower left corner at (x, y)
# The generator shifts the device off its origin, so the diffusion box is
# read back from the generated cell.
proc place {inst model w l nf x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model probe w $w l $l nf $nf \
        guard 0 topc 0 botc 1
    set name [instance list celldef probe]
    select cell probe
    delete
    pushstack $name
    select top cell
    select area pdiff,pdc,pfet,pfetlvt
    set diff [select bbox]
    select clear
    popstack
    box values 0 0 0 0
    set use [getcell $name child [lindex $diff 0] [lindex $diff 1] parent [iu $x] [iu $y]]
    select cell $use
    identify $inst
    select clear
}

foreach {inst model w l nf} $devices {
    set size($inst) [list $model $w $l $nf]
}

# Place the dummy M2 beside the drain of M1, on one baseline
set y_diff 0.5
set x_M2 0.18
set x_M1 [expr {$x_M2 + 1.58 + 0.4}]
set width [expr {$x_M1 + 1.58 + 0.18}]
set height [expr {$y_diff + 6.0 + 0.31}]

puts "azsw: placing devices"
place M1 {*}$size(M1) $x_M1 $y_diff
place M2 {*}$size(M2) $x_M2 $y_diff

# Stripe and gate contact centres
set M2_top_a [expr {$x_M2 + 0.145}]
set M2_top_b [expr {$x_M2 + 1.435}]
set M1_top [expr {$x_M1 + 0.145}]
set M1_out [expr {$x_M1 + 1.435}]
set M2_gate [expr {$x_M2 + 0.79}]
set M1_gate [expr {$x_M1 + 0.79}]

# Drop each gate onto its own track
puts "azsw: drawing tracks"
set y_gate [expr {$y_diff - 0.32}]
via1 $M2_gate $y_gate h
track $M2_top_a $M2_top_b $y_gate
via1 $M1_gate $y_gate h
track $M1_top $M1_out $y_gate

# Join both dummy stripes and the drain of M1 on the top track
set y_top [expr {$y_diff + 1.5}]
foreach x [list $M2_top_a $M2_top_b $M1_top] {
    via1 $x $y_top
}
track $M2_top_a $M1_top $y_top
via1 $M1_out $y_top
track [expr {$M1_out - 0.3}] $M1_out $y_top

# Tap the n-well to vdd above the dummy
puts "azsw: drawing tap and well"
set y_tap [expr {$y_diff + 3.0 + 0.475}]
rect nsd $x_M2 [expr {$y_tap - 0.205}] [expr {$x_M2 + 1.58}] [expr {$y_tap + 0.205}]
rect li [expr {$x_M2 + 0.1}] [expr {$y_tap - 0.085}] [expr {$x_M2 + 1.48}] [expr {$y_tap + 0.085}]
rect nsc [expr {$x_M2 + 0.2}] [expr {$y_tap - 0.085}] [expr {$x_M2 + 1.38}] [expr {$y_tap + 0.085}]
rect mcon [expr {$x_M2 + 0.2}] [expr {$y_tap - 0.085}] [expr {$x_M2 + 1.38}] [expr {$y_tap + 0.085}]
rect m1 $x_M2 [expr {$y_tap - 0.24}] [expr {$x_M2 + 1.58}] [expr {$y_tap + 0.24}]
rect nwell 0 0 $width $height

# Label the ports
proc port_label {name layer x y} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    label $name c $layer
    port make
}

puts "azsw: labelling ports"
port_label vdd m1 [expr {$x_M2 + 0.07}] $y_tap
port_label top m2 [expr {($M2_top_a + $M2_top_b) / 2.0}] $y_top
port_label out m2 [expr {$M1_out - 0.3}] $y_top
port_label azd m2 $M2_top_a $y_gate
port_label azb m2 $M1_out $y_gate

# Write the layout and count the DRC errors
select top cell
puts "azsw: [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
gds write $out
puts "azsw: wrote $out"
drc euclidean on
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
puts "azsw: Magic DRC (full) reports $errors errors"
quit -noprompt
