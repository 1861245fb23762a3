# azsw layout

source design/layout/draw.tcl

# Device sizes from the schematic (um)
set devices {
    M1 pfet_01v8_lvt 6 1 1
    M2 pfet_01v8_lvt 3 1 1
}

set out build/layout/azsw.gds
puts "azsw: drawing into $out"

start_cell azsw

# Draw a metal 2 track between two x
proc track {x1 x2 y} {
    rect m2 [expr {min($x1, $x2) - 0.18}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.18}] [expr {$y + 0.15}]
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
place_corner M1 {*}$size(M1) $x_M1 $y_diff
place_corner M2 {*}$size(M2) $x_M2 $y_diff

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
puts "azsw: labelling ports"
port_label vdd m1 [expr {$x_M2 + 0.07}] $y_tap
port_label top m2 [expr {($M2_top_a + $M2_top_b) / 2.0}] $y_top
port_label out m2 [expr {$M1_out - 0.3}] $y_top
port_label azd m2 $M2_top_a $y_gate
port_label azb m2 $M1_out $y_gate


# Write the layout and count the DRC errors
finish_cell azsw $out
