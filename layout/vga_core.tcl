# DEVICE SIZES
# Totals as in the schematic
set pair_w 20
set pair_l 0.3
set pair_nf 2
set tail_w 32
set tail_l 0.5
set tail_nf 4
set load_w 60
set load_l 0.5
set load_nf 6
set rd_w 1.41
set rd_l 24

# PLACEMENT
# Slot s (left to right) holds pair k = [lindex $order s]. This order cancels a
# linear gradient in the offset series, which vga.placement checks on the drawn cell.
set order {9 0 8 3 11 1 4 10 2 7 5 6}
set slot_w 7.16
set tail_y 5.5
set pair_y 16
set load_y 25.4
set rd_y 34.2
set ring_top 36.2

# The generator puts a contact strip 0.145 um from the gate edge, and spaces
# fingers shorter than 0.19 um as if they were 0.19 um long.
proc strip {cx l nf i} {
    return [expr {$cx + ($i - $nf / 2.0) * (max($l, 0.19) + 0.29)}]
}

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# The box must be set before every gencell call, or the instance can be left
# out of the edit cell. The instance is then moved so its bounding box, which
# the generator draws symmetric about the channel, is centred on (cx, cy).
proc device {name type cx cy parameters {turn 0}} {
    select clear
    box 0um 0um 0um 0um
    magic::gencell sky130::$type $name {*}$parameters
    select cell $name
    if {$turn} {rotate 90}
    lassign [box values] x0 y0 x1 y1
    move to [format %.3fum [expr {$cx - ($x1 - $x0) / 2.0}]] [format %.3fum [expr {$cy - ($y1 - $y0) / 2.0}]]
    select clear
}

# Substrate or p-well tap: diffusion, local interconnect and metal 1, contacted along its length
proc tap {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set ym [expr {($y0 + $y1) / 2.0}]
        rect psc [expr {$x0 + 0.2}] [expr {$ym - 0.085}] [expr {$x1 - 0.2}] [expr {$ym + 0.085}]
        rect viali [expr {$x0 + 0.2}] [expr {$ym - 0.085}] [expr {$x1 - 0.2}] [expr {$ym + 0.085}]
    } else {
        set xm [expr {($x0 + $x1) / 2.0}]
        rect psc [expr {$xm - 0.085}] [expr {$y0 + 0.2}] [expr {$xm + 0.085}] [expr {$y1 - 0.2}]
        rect viali [expr {$xm - 0.085}] [expr {$y0 + 0.2}] [expr {$xm + 0.085}] [expr {$y1 - 0.2}]
    }
}

# Ports are numbered in the order of the schematic's .subckt line.
set ports {vdd vss ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 dp dn itail pcm dmid}
proc pin {name layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}

# A stale cell file would be loaded instead of a new cell.
file mkdir build/layout
foreach stale [glob -nocomplain build/layout/*.mag] {file delete $stale}
cd build/layout
units microns
load vga_core
snap internal

# Each half of a pair device keeps the device's fingers at half their width, so
# two fingers share one drain as in the schematic. Drain metal covers the upper
# part of each strip and source metal the lower part, which keeps the drains'
# coupling to the tails small.
set half [list w [expr {$pair_w / $pair_nf / 2.0}] l $pair_l nf $pair_nf guard 0 topc 1 botc 1 full_metal 0 viadrn +40 viasrc -40]
set tail [list w [expr {$tail_w / $tail_nf}] l $tail_l nf $tail_nf guard 0 topc 1 botc 1]
set load [list w [expr {$load_w / $load_nf}] l $load_l nf $load_nf guard 1 topc 1 botc 1 full_metal 0 viadrn +40 viasrc -40]
set resistor sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $rd_w]]
set finger [expr {$pair_l + 0.29}]
set half_pitch [expr {$pair_nf * $finger}]
set island_gap 0.27
set island [expr {2 * $half_pitch + 0.29}]
set half_h [expr {$pair_w / $pair_nf / 4.0}]
set half_x [expr {[strip 0 $pair_l $pair_nf $pair_nf] + 0.16}]
set tail_h [expr {$tail_w / $tail_nf / 2.0}]
set tail_x [expr {[strip 0 $tail_l $tail_nf $tail_nf] + 0.16}]
set load_h [expr {$load_w / $load_nf / 2.0}]
set tail_step [expr {max($slot_w / 2, 2 * $tail_x + 0.3)}]
set array_end [expr {12 * $slot_w}]
set centre [expr {$array_end / 2}]

# P-WELL POCKETS
# Each pair sits in its own p-well, a hole in the n-well over one deep n-well,
# so its body can follow its tail. The holes are 0.34 um clear of the pair's
# diffusion, and the n-well walls between them take the rest of the slot. A
# dummy pocket at each end gives the outer pairs the same neighbours as the rest.
set pocket_x [expr {$island_gap / 2 + $island}]
set hole_x [expr {$pocket_x + 0.34}]
set wall [expr {$slot_w - 2 * $hole_x}]
set dummy_x [expr {$wall / 2 + 0.34 + $half_pitch / 2 + 0.145}]
set hole_end [expr {$dummy_x + $half_pitch / 2 + 0.145 + 0.34}]
set gate_y [expr {$pair_y + $half_h + 0.275}]
set bottom_y [expr {$pair_y - $half_h - 0.275}]
set strap_y [expr {$gate_y + 0.6}]
set low_y [expr {$bottom_y - 0.6}]
set tap_y [expr {$low_y - 0.6}]
set hole_bottom [expr {$tap_y - 0.45}]
set hole_top [expr {$pair_y + $half_h + 0.5}]
set dnwell_left [expr {-$hole_end - 1.03}]
set dnwell_right [expr {$array_end + $hole_end + 1.03}]
set dnwell_bottom [expr {$hole_bottom - 1.03}]
set dnwell_top [expr {$load_y + $load_h + 1.8}]

# The kit's procedure reads the box in internal units. In microns it takes the
# region for too small and draws nothing, so switch units around the call.
box [format %.3fum $dnwell_left] [format %.3fum $dnwell_bottom] [format %.3fum $dnwell_right] [format %.3fum $dnwell_top]
units internal
sky130::deep_nwell_draw
units microns
rect nwell $dnwell_left $hole_top $dnwell_right $dnwell_top
for {set slot 0} {$slot <= 12} {incr slot} {
    set x [expr {$slot * $slot_w}]
    rect nwell [expr {$x - $wall / 2}] $dnwell_bottom [expr {$x + $wall / 2}] $hole_top
}

# PAIRS AND TAILS
# Slot s holds two islands of diffusion, halves A B and B A, with the tail under
# the slot centre. Each island is its own mirror image with A and B exchanged,
# so every finger of A has a finger of B with the same diffusion on either side,
# and the kit's stress model gives both sides the same threshold. Within an
# island neighbours share a source strip. Every gate has a contact at both ends.
# The outer halves' gates join on a metal 2 strap on top and a metal 1 strap
# below, the inner halves' gates on metal 1 straps over both rows of pads, and
# metal 3 links each net's top and bottom.
#
# The two ways of strapping load a tap differently, so pairs 0 to 5 put A
# outside and pairs 6 to 11 put B outside. Tap j of ladder A then has the same
# strapping as tap j of ladder B, and a common-mode input moves both ladders
# alike. The drain buses run on two tracks over the drain contacts. Left of the
# array centre dp takes the upper track and dn the lower, right of it the
# reverse, so both drains see the same neighbours over the same length.
set upper_y [expr {$pair_y + 2.2}]
set lower_y [expr {$pair_y + 0.55}]
set tail_bus_y [expr {$pair_y - 1.5}]
set rail_y [expr {$tail_y + $tail_h + 0.275}]
set vss_y [expr {$tail_y - 2}]
set tail_drain_y [expr {$tail_y + 1.5}]
proc tail_device {name x} {
    global tail tail_y tail_l tail_nf vss_y tail_drain_y
    device $name sky130_fd_pr__nfet_01v8 $x $tail_y $tail
    for {set i 0} {$i <= $tail_nf} {incr i} {
        via1 [strip $x $tail_l $tail_nf $i] [expr {$i % 2 ? $tail_drain_y : $vss_y}]
    }
    set x0 [strip $x $tail_l $tail_nf 1]
    set x1 [strip $x $tail_l $tail_nf [expr {$tail_nf - 1}]]
    rect m2 [expr {$x0 - 0.2}] [expr {$tail_drain_y - 0.2}] [expr {$x1 + 0.2}] [expr {$tail_drain_y + 0.2}]
}

# Strips from the slot centre, left to right: source, outer drain, source,
# inner drain, source on the left island, then its mirror image on the right
set strips {}
for {set i 0} {$i <= 4} {incr i} {
    lappend strips [expr {-($island_gap / 2 + 0.145 + (4 - $i) * $finger)}]
}
for {set i 0} {$i <= 4} {incr i} {
    lappend strips [expr {$island_gap / 2 + 0.145 + $i * $finger}]
}

for {set slot 0} {$slot < 12} {incr slot} {
    set k [lindex $order $slot]
    set xc [expr {($slot + 0.5) * $slot_w}]
    if {$k < 6} {
        set outer a
        set inner b
    } else {
        set outer b
        set inner a
    }
    set net(a) dn
    set net(b) dp
    set track(dp) [expr {$slot < 6 ? $upper_y : $lower_y}]
    set track(dn) [expr {$slot < 6 ? $lower_y : $upper_y}]
    set gate_net(a) ta$k
    set gate_net(b) tb[expr {11 - $k}]
    foreach s {1 3 6 8} name [list xp${outer}${k}_1 xp${inner}${k}_1 xp${inner}${k}_2 xp${outer}${k}_2] {
        device $name sky130_fd_pr__nfet_01v8 [expr {$xc + [lindex $strips $s]}] $pair_y $half
    }
    foreach s {0 1 2 3 4 5 6 7 8 9} offset $strips {
        set x [expr {$xc + $offset}]
        switch $s {
            1 - 8 {via1 $x $track($net($outer))}
            3 - 6 {via1 $x $track($net($inner))}
            default {via1 $x $tail_bus_y}
        }
    }
    for {set f 0} {$f < 8} {incr f} {
        set s [expr {$f < 4 ? $f : $f + 1}]
        set gate($f) [expr {$xc + ([lindex $strips $s] + [lindex $strips [expr {$s + 1}]]) / 2}]
    }
    rect m2 [expr {$xc + [lindex $strips 0] - 0.2}] [expr {$tail_bus_y - 0.2}] [expr {$xc + [lindex $strips 9] + 0.2}] [expr {$tail_bus_y + 0.2}]

    # Outer gates, fingers 0 1 6 7
    foreach {f0 f1} {0 1 6 7} {
        set x0 [expr {$gate($f0) - 0.145}]
        set x1 [expr {$gate($f1) + 0.145}]
        rect m1 $x0 [expr {$gate_y - 0.115}] $x1 [expr {$strap_y + 0.16}]
        via1 [expr {($gate($f0) + $gate($f1)) / 2}] $strap_y
        rect m1 $x0 [expr {$low_y - 0.15}] $x1 [expr {$bottom_y + 0.115}]
    }
    set x0 [expr {($gate(0) + $gate(1)) / 2 - 0.2}]
    set x1 [expr {($gate(6) + $gate(7)) / 2 + 0.2}]
    rect m2 $x0 [expr {$strap_y - 0.2}] $x1 [expr {$strap_y + 0.2}]
    pin $gate_net($outer) m2 $x0 [expr {$strap_y - 0.2}] $x1 [expr {$strap_y + 0.2}]
    rect m1 [expr {$gate(0) - 0.145}] [expr {$low_y - 0.15}] [expr {$gate(7) + 0.145}] [expr {$low_y + 0.15}]
    set x [expr {$xc + 0.9}]
    via2 $x $strap_y
    via1 $x $low_y
    via2 $x $low_y
    rect m3 [expr {$x - 0.2}] $low_y [expr {$x + 0.2}] $strap_y

    # Inner gates, fingers 2 to 5
    set x0 [expr {$gate(2) - 0.145}]
    set x1 [expr {$gate(5) + 0.145}]
    rect m1 $x0 [expr {$gate_y - 0.115}] $x1 [expr {$gate_y + 0.115}]
    pin $gate_net($inner) m1 $x0 [expr {$gate_y - 0.115}] $x1 [expr {$gate_y + 0.115}]
    rect m1 $x0 [expr {$bottom_y - 0.115}] $x1 [expr {$bottom_y + 0.115}]
    set x [expr {$xc - 0.6}]
    foreach y [list $gate_y $bottom_y] {
        via1 $x $y
        via2 $x $y
    }
    rect m3 [expr {$x - 0.2}] $bottom_y [expr {$x + 0.2}] $gate_y

    # Pocket tap, tied to the tail on the drop to tail k
    tap [expr {$xc - $hole_x + 0.13}] [expr {$tap_y - 0.25}] [expr {$xc + $hole_x - 0.13}] [expr {$tap_y + 0.25}]
    tail_device xt$k $xc
    rect m2 [expr {$xc - 0.2}] [expr {$tail_drain_y - 0.2}] [expr {$xc + 0.2}] [expr {$tail_bus_y + 0.2}]
    via1 $xc $tap_y
}

# TAIL MASTER AND ITAIL RAIL
# The master sits beyond the last tail. Its drain strips join the gate rail,
# which runs over the top gate pads of every tail.
set master_x [expr {11.5 * $slot_w + $tail_step}]
tail_device xtm $master_x
for {set i 1} {$i < $tail_nf} {incr i 2} {
    set x [strip $master_x $tail_l $tail_nf $i]
    rect m1 [expr {$x - 0.115}] [expr {$tail_y + $tail_h - 0.2}] [expr {$x + 0.115}] $rail_y
}
set x0 [expr {0.5 * $slot_w - $tail_x}]
set x1 [expr {$master_x + $tail_x}]
rect m1 $x0 [expr {$rail_y - 0.115}] $x1 [expr {$rail_y + 0.115}]
pin itail m1 $x0 [expr {$rail_y - 0.115}] $x1 [expr {$rail_y + 0.115}]

# DUMMIES
# Every terminal, and the dummy pocket's tap, is tied to the guard ring under
# one metal 1 plate.
set left [expr {min($dnwell_left - 0.4, 0.5 * $slot_w - $tail_step - $tail_x) - 0.7}]
set right [expr {max($dnwell_right + 0.4, $master_x + $tail_step + $tail_x) + 0.7}]
foreach {name x y parameters width bottom top} [list \
        xdummy_pair_left [expr {-$dummy_x}] $pair_y $half $half_x [expr {$tap_y - 0.25}] [expr {$gate_y + 0.3}] \
        xdummy_pair_right [expr {$array_end + $dummy_x}] $pair_y $half $half_x [expr {$tap_y - 0.25}] [expr {$gate_y + 0.3}] \
        xdummy_tail_left [expr {0.5 * $slot_w - $tail_step}] $tail_y $tail $tail_x [expr {$tail_y - $tail_h - 0.45}] [expr {$tail_y + $tail_h + 0.45}] \
        xdummy_tail_right [expr {$master_x + $tail_step}] $tail_y $tail $tail_x [expr {$tail_y - $tail_h - 0.45}] [expr {$tail_y + $tail_h + 0.45}]] {
    device $name sky130_fd_pr__nfet_01v8 $x $y $parameters
    rect m1 [expr {$x - $width}] $bottom [expr {$x + $width}] $top
    if {$x < $centre} {
        rect m1 [expr {$left - 0.3}] [expr {$y - 0.5}] $x [expr {$y + 0.5}]
    } else {
        rect m1 $x [expr {$y - 0.5}] [expr {$right + 0.3}] [expr {$y + 0.5}]
    }
}
foreach x0 [list [expr {-$hole_end}] [expr {$array_end + $wall / 2}]] {
    tap [expr {$x0 + 0.13}] [expr {$tap_y - 0.25}] [expr {$x0 + $hole_end - $wall / 2 - 0.13}] [expr {$tap_y + 0.25}]
}

# VSS BUS AND GUARD RING
tap [expr {$left - 0.3}] -0.3 [expr {$right + 0.3}] 0.3
tap [expr {$left - 0.3}] [expr {$ring_top - 0.3}] [expr {$right + 0.3}] [expr {$ring_top + 0.3}]
tap [expr {$left - 0.3}] -0.3 [expr {$left + 0.3}] [expr {$ring_top + 0.3}]
tap [expr {$right - 0.3}] -0.3 [expr {$right + 0.3}] [expr {$ring_top + 0.3}]
rect m2 [expr {$left - 0.3}] [expr {$vss_y - 0.25}] [expr {$right + 0.3}] [expr {$vss_y + 0.25}]
via1 $left $vss_y
via1 $right $vss_y
pin vss m1 [expr {$left - 0.3}] -0.3 [expr {$right + 0.3}] 0.3

# LOADS
# The loads sit in the n-well over the deep n-well, above the pockets. Sources
# on the even strips to vdd, drains on the odd strips to dp or dn through metal
# 3, which lands on the upper track over the n-well wall one slot from the
# array centre, the two drops mirror images. Each load sits over that wall too,
# because a load nearer the centre brings pcm over the pairs of slots 5 and 6
# alone and cost 3 dB of common-mode rejection. Each guard ring is tied to the
# vdd bus, and on local interconnect to the deep n-well ring.
set vdd_y [expr {$load_y - 2}]
set drain_y [expr {$load_y + 2}]
set pad_y [expr {$load_y + $load_h + 0.32}]
foreach name {xlp xln} side {-1 1} {
    set x [expr {$centre + $side * $slot_w}]
    set xs($name) $x
    device $name sky130_fd_pr__pfet_01v8 $x $load_y $load
    for {set i 0} {$i <= $load_nf} {incr i} {
        via1 [strip $x $load_l $load_nf $i] [expr {$i % 2 ? $drain_y : $vdd_y}]
    }
    set x0 [strip $x $load_l $load_nf 0]
    set x1 [strip $x $load_l $load_nf $load_nf]
    rect m2 [expr {$x0 + 0.5}] [expr {$drain_y - 0.25}] [expr {$x1 - 0.5}] [expr {$drain_y + 0.25}]
    rect m1 [expr {$x0 + 0.2}] [expr {$pad_y - 0.115}] [expr {$x1 - 0.2}] [expr {$pad_y + 0.115}]
    via1 $x $pad_y
    foreach end {-1 1} {
        set ring [expr {$x + $end * ($x1 - $x0) / 2.0 + $end * 0.57}]
        rect viali [expr {$ring - 0.085}] [expr {$vdd_y - 0.25}] [expr {$ring + 0.085}] [expr {$vdd_y + 0.25}]
        rect m1 [expr {$ring - 0.16}] [expr {$vdd_y - 0.28}] [expr {$ring + 0.16}] [expr {$vdd_y + 0.28}]
        via1 $ring $vdd_y
    }
    rect li [expr {$x - 0.17}] [expr {$load_y + $load_h + 0.8}] [expr {$x + 0.17}] $dnwell_top
    via2 $x $drain_y
    via2 $x $upper_y
    rect m3 [expr {$x - 0.2}] $upper_y [expr {$x + 0.2}] $drain_y
}
set x0 [expr {$xs(xlp) - $load_nf * ($load_l + 0.29) / 2.0 - 1.0}]
set x1 [expr {$xs(xln) + $load_nf * ($load_l + 0.29) / 2.0 + 1.0}]
rect m2 $x0 [expr {$vdd_y - 0.25}] $x1 [expr {$vdd_y + 0.25}]
pin vdd m2 $x0 [expr {$vdd_y - 0.25}] $x1 [expr {$vdd_y + 0.25}]
rect m2 [expr {$xs(xlp) - 0.2}] [expr {$pad_y - 0.2}] [expr {$xs(xln) + 0.2}] [expr {$pad_y + 0.2}]
pin pcm m2 [expr {$xs(xlp) - 0.2}] [expr {$pad_y - 0.2}] [expr {$xs(xln) + 0.2}] [expr {$pad_y + 0.2}]

# R_D
# The two halves lie end to end over the substrate above the deep n-well, dmid
# joined between them and pinned there for the common-mode parts outside the
# core. dp and dn drop on metal 3 from the outer ends to the upper track, on the
# n-well walls between slots 0 and 1 and slots 10 and 11.
# An end contact's centre lies 1.08 um inside the end of the resistor cell, so
# the gap between the halves follows from the length that lands the outer end
# contacts on those walls.
set rd_cell [expr {$rd_l + 4.16}]
set rd_gap [expr {2 * (11 * $slot_w - $centre - $rd_cell + 1.08)}]
foreach name {xrd1 xrd2} side {-1 1} {
    set x [expr {$centre + $side * ($rd_gap + $rd_cell) / 2}]
    device $name $resistor $x $rd_y [list l $rd_l guard 0] 1
    set end [expr {$x + $side * ($rd_cell / 2 - 1.08)}]
    via1 $end $rd_y
    via2 $end $rd_y
    via2 $end $upper_y
    rect m3 [expr {$end - 0.2}] $upper_y [expr {$end + 0.2}] $rd_y
}
set x [expr {$rd_gap / 2 + 1.08}]
rect m1 [expr {$centre - $x}] [expr {$rd_y - 0.2}] [expr {$centre + $x}] [expr {$rd_y + 0.2}]
pin dmid m1 [expr {$centre - $x}] [expr {$rd_y - 0.2}] [expr {$centre + $x}] [expr {$rd_y + 0.2}]

# DRAIN BUSES
# The tracks cross at the array centre. dp steps down on metal 3, and dn steps
# up on metal 3 over the top of dp's step.
set bus_left [expr {0.5 * $slot_w - 2.6}]
set bus_right [expr {$array_end - 0.5 * $slot_w + 2.6}]
set over_y [expr {$upper_y + 0.7}]
rect m2 $bus_left [expr {$upper_y - 0.2}] [expr {$centre + 0.5}] [expr {$upper_y + 0.2}]
pin dp m2 $bus_left [expr {$upper_y - 0.2}] [expr {$centre + 0.5}] [expr {$upper_y + 0.2}]
set x [expr {$centre + 0.3}]
via2 $x $upper_y
via2 $x $lower_y
rect m3 [expr {$x - 0.2}] $lower_y [expr {$x + 0.2}] $upper_y
rect m2 [expr {$centre + 0.1}] [expr {$lower_y - 0.2}] $bus_right [expr {$lower_y + 0.2}]
rect m2 $bus_left [expr {$lower_y - 0.2}] [expr {$centre - 0.3}] [expr {$lower_y + 0.2}]
set x0 [expr {$centre - 0.5}]
set x1 [expr {$centre + 1.0}]
via2 $x0 $lower_y
via2 $x1 $upper_y
rect m3 [expr {$x0 - 0.2}] $lower_y [expr {$x0 + 0.2}] [expr {$over_y + 0.2}]
rect m3 [expr {$x0 - 0.2}] [expr {$over_y - 0.2}] [expr {$x1 + 0.2}] [expr {$over_y + 0.2}]
rect m3 [expr {$x1 - 0.2}] $upper_y [expr {$x1 + 0.2}] [expr {$over_y + 0.2}]
rect m2 [expr {$centre + 0.8}] [expr {$upper_y - 0.2}] $bus_right [expr {$upper_y + 0.2}]
pin dn m2 [expr {$centre + 0.8}] [expr {$upper_y - 0.2}] $bus_right [expr {$upper_y + 0.2}]

save vga_core
writeall force
gds write vga_core.gds
quit -noprompt
