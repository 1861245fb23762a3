# bpsw layout

source design/layout/draw.tcl

# Device sizes from the schematic, W per finger (um)
set devices {
    M1 nfet_01v8_lvt 3.5 0.15 2
    M2 pfet_01v8_lvt 5   0.35 4
    M3 pfet_01v8_lvt 3   0.35 2
    M4 nfet_01v8     1   0.15 1
}

set out build/layout/bpsw.gds
puts "bpsw: drawing into $out"

# Cell width, which is the pitch of abutted switches
set width 3.4

start_cell bpsw

# Draw a tap strip centred on y
proc tap {type x1 x2 y} {
    set diff [expr {$type eq "p" ? "psd" : "nsd"}]
    set contact [expr {$type eq "p" ? "psc" : "nsc"}]
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# Draw a metal 1 rail across the cell
proc rail {y} {
    global width
    rect m1 0 [expr {$y - 0.24}] $width [expr {$y + 0.24}]
}

# Draw a metal 2 track between two x
proc track {x1 x2 y} {
    rect m2 [expr {min($x1, $x2) - 0.18}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.18}] [expr {$y + 0.15}]
}

foreach {inst model w l nf} $devices {
    set size($inst) [list $model $w $l $nf]
}

# Line up the bot stripes of M1, M2 and M3 under one metal 3 strap
set center [expr {$width / 2.0}]
set x_bot [expr {$center - 0.64}]
set x_M2 [expr {$center - 1.425}]
set x_M1 [expr {$x_bot - 0.625}]
set x_M3 [expr {$x_bot - 0.785}]
set x_M4 [expr {$x_M1 + 1.25 + 0.4}]
set x_vin [expr {$x_bot - 0.71}]
set x_zero [expr {$x_M4 + 0.365}]

# Rows from the bottom up are M3 in the vref well, the NMOS above the vss
# tap and M2 in the vdd well
set y_M3 0.75
set y_vref_tap 4.225
set top_vref_well 4.61
set y_vss_tap 4.985
set y_n 5.9
set y_M2 10.55
set bottom_vdd_well [expr {$y_M2 - 0.5}]
set y_vdd_tap [expr {$y_M2 + 5.0 + 0.475}]
set height [expr {$y_vdd_tap + 0.205 + 0.18}]

puts "bpsw: placing devices"
place_corner M1 {*}$size(M1) $x_M1 $y_n {1 1}
place_corner M2 {*}$size(M2) $x_M2 $y_M2 {0 1}
place_corner M3 {*}$size(M3) $x_M3 $y_M3 {0 1}
place_corner M4 {*}$size(M4) $x_M4 $y_n {1 0}

# Stripe centres at the generator's finger pitch
proc stripes {x pitch count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {$x + 0.145 + $i * $pitch}]
    }
    return $result
}
lassign [stripes $x_M1 0.48 3] M1_vin_a M1_bot M1_vin_b
lassign [stripes $x_M2 0.64 5] M2_vin_a M2_bot_a M2_vin_b M2_bot_b M2_vin_c
lassign [stripes $x_M3 0.64 3] M3_vref_a M3_bot M3_vref_b
lassign [stripes $x_M4 0.44 2] M4_bot M4_vss

# M1 has alternate gate contacts at L = 0.15, so its second finger is joined
# to the first one's bottom contact in poly, clear of the diffusion
puts "bpsw: drawing gates"
rect poly [expr {$x_M1 + 0.46}] [expr {$y_n - 0.33}] [expr {$x_M1 + 0.94}] [expr {$y_n - 0.11}]

# Give the unused top contact of M1 the least metal 1 area
rect m1 [expr {$x_M1 + 0.72}] [expr {$y_n + 3.66}] [expr {$x_M1 + 1.01}] [expr {$y_n + 3.96}]

# Join the bottom gate contacts of M2 and M3
rect m1 [expr {$x_M2 + 0.31}] [expr {$y_M2 - 0.435}] [expr {$x_M2 + 2.54}] [expr {$y_M2 - 0.205}]
rect m1 [expr {$x_M3 + 0.31}] [expr {$y_M3 - 0.435}] [expr {$x_M3 + 1.26}] [expr {$y_M3 - 0.205}]

# Drop the gates onto the trk and trkb rails and the refb and zero straps
set y_trk [expr {$y_n - 0.305}]
set y_trkb [expr {$y_M2 - 0.32}]
set y_refb [expr {$y_M3 - 0.32}]
set y_zero [expr {$y_n + 1.5}]
via1 [expr {$x_M1 + 0.385}] $y_trk h
track 0.18 [expr {$width - 0.18}] $y_trk
via1 $center $y_trkb h
track 0.18 [expr {$width - 0.18}] $y_trkb
via1 $x_bot $y_refb h
via2 $x_bot $y_refb
rect m3 [expr {$x_bot - 0.2}] 0 [expr {$x_bot + 0.2}] [expr {$y_refb + 0.2}]
rect m1 [expr {$x_zero - 0.13}] [expr {$y_n + 1.16}] [expr {$x_zero + 0.13}] $y_zero
via1 $x_zero $y_zero
via2 $x_zero $y_zero
rect m3 [expr {$x_zero - 0.2}] 0 [expr {$x_zero + 0.2}] [expr {$y_zero + 0.2}]

# Extend M3 sources up into the vref tap, M4 source down into the vss rail
puts "bpsw: drawing sources and drains"
foreach x [list $M3_vref_a $M3_vref_b] {
    rect m1 [expr {$x - 0.115}] [expr {$y_M3 + 2.9}] [expr {$x + 0.115}] $y_vref_tap
}
rect m1 [expr {$M4_vss - 0.115}] $y_vss_tap [expr {$M4_vss + 0.115}] [expr {$y_n + 0.1}]

# Tie the bot stripes to one metal 3 strap up to the top edge
set y_bot_M3 [expr {$y_M3 + 2.7}]
set y_bot_n [expr {$y_n + 0.5}]
set y_bot_M2 [expr {$y_M2 + 1.25}]
set y_vin_n [expr {$y_n + 3.0}]
set y_vin [expr {$y_M2 + 0.55}]
foreach y [list $y_bot_M3 $y_bot_n $y_bot_M2] {
    via1 $x_bot $y
    via2 $x_bot $y
}
via1 $M4_bot $y_bot_n
track $x_bot $M4_bot $y_bot_n
via1 $M2_bot_b $y_bot_M2
track $x_bot $M2_bot_b $y_bot_M2
rect m3 [expr {$x_bot - 0.2}] [expr {$y_bot_M3 - 0.2}] [expr {$x_bot + 0.2}] $height

# Join the vin rail over M2 to the track over M1
foreach x [list $M2_vin_a $M2_vin_b $M2_vin_c] {
    via1 $x $y_vin
}
track 0.18 [expr {$width - 0.18}] $y_vin
foreach x [list $M1_vin_a $M1_vin_b] {
    via1 $x $y_vin_n
}
track $x_vin $M1_vin_b $y_vin_n
via2 $x_vin $y_vin_n
via2 $x_vin $y_vin
rect m3 [expr {$x_vin - 0.2}] [expr {$y_vin_n - 0.2}] [expr {$x_vin + 0.2}] [expr {$y_vin + 0.2}]

# Draw taps, rails and wells
# The wells reach the cell's sides, so the wells of abutted switches merge.
puts "bpsw: drawing taps and wells"
tap n 0.18 [expr {$width - 0.18}] $y_vref_tap
rail $y_vref_tap
tap p 0.135 [expr {$width - 0.135}] $y_vss_tap
rail $y_vss_tap
tap n 0.18 [expr {$width - 0.18}] $y_vdd_tap
rail $y_vdd_tap
rect nwell 0 0 $width $top_vref_well
rect nwell 0 $bottom_vdd_well $width $height

# Label the ports
puts "bpsw: labelling ports"
set x_label [expr {$width - 0.1}]
port_label vdd m1 $x_label $y_vdd_tap
port_label vss m1 $x_label $y_vss_tap
port_label vref m1 $x_label $y_vref_tap
port_label vin m2 $x_label $y_vin
port_label trk m2 $x_label $y_trk
port_label trkb m2 $x_label $y_trkb
port_label bot m3 $x_bot [expr {$height - 0.3}]
port_label refb m3 $x_bot 0.2
port_label zero m3 $x_zero 0.2


# Write the layout and count the DRC errors
finish_cell bpsw $out
