# FLOOR PLAN (um, from the macro's lower left corner)
# The DAC fills the lower left with its code pins on the bottom edge. The
# mirrors stand at its imaster edge and the comparator on them, next to
# iout1. The reference lies over the DAC, turned upside down so that its
# ports face down into a strap channel on metal 4, and the start-up sits
# beside it. Supplies, pd and ptat leave on the left edge, the outputs on the
# right and the comparator's controls on the top.
set dac_origin {2.5 13.95}
set mirrors_origin {425.525 0.125}
set cmp_origin {431.0 47.625}
set core_origin {0.125 123.625}         ;# flipped, so this is its top edge
set startup_origin {379.125 86.125}
set macro_width 481.55
set macro_height 123.75

# channel straps, bottom up: centre and width. ptat shares vbp's height
# left of the reference's vbp port.
set strap_table {
    vbs 80.2 0.4
    vbn 81.0 0.4
    vbp 81.8 0.4
    ptat 81.8 0.4
    pd  82.6 0.4
    vss 83.7 1.0
    vdd 85.0 1.0
}

# block ports in macro coordinates
set core_port_y 86.3
array set core_port_x {vss 90.125 vdd 135.125 vbn 145.125 vbp 245.125 vbs 280.125 pd 249.125 ptat 235.535}
array set startup_port_y {vbn 87.375 vss 94.125 pd 102.125 vbp 112.475 vdd 112.975}
array set startup_riser_x {vss 379.425 vbn 380.325 pd 381.225 vbp 382.125 vdd 383.025}

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Lines run half their width past both ends, so that two of them meet in a
# full square corner
proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc hline {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc contact {kind x y size} {
    set half [expr {$size / 2.0}]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::${kind}_draw
}

proc via1 {x y} {contact via1 $x $y 0.26}
proc via2 {x y} {contact via2 $x $y 0.28}
proc via3 {x y} {contact via3 $x $y 0.32}

proc place {cell orientation origin instance} {
    lassign $origin x y
    box values 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent ${x}um ${y}um
    identify $instance
}

proc strap_y {net} {
    foreach {name y width} $::strap_table {
        if {$name eq $net} {return $y}
    }
    error "no strap for $net"
}

# An m3 riser from a point down or up to its net's strap, with the via to it
proc drop {net x y} {
    set y_strap [strap_y $net]
    vline m3 $x $y $y_strap 0.4
    via3 $x $y_strap
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# BLOCKS
foreach block {trim_dac out_mirrors trim_cmp bias_core startup} {
    gds read $block.gds
}
load snorra
place trim_dac {} $dac_origin xdac
place out_mirrors {} $mirrors_origin xmir
place trim_cmp {} $cmp_origin xcmp
place bias_core v $core_origin xcore
place startup {} $startup_origin xstart

# CHANNEL STRAPS
# Every strap runs from the macro's left edge, where vdd, vss, pd and ptat
# are pins, to its last block.
array set strap_end {vbs 365.0 vbn 381.0 vbp 453.5 ptat 236.0 pd 436.0 vss 461.0 vdd 459.5}
array set strap_start {vbs 279.5 vbn 144.5 vbp 244.5 ptat 0 pd 0 vss 0 vdd 0}
foreach {net y width} $strap_table {
    set half [expr {$width / 2.0}]
    rect m4 $strap_start($net) [expr {$y - $half}] $strap_end($net) [expr {$y + $half}]
}

foreach net {vbs vbn vbp} {
    box values 300um [expr {[strap_y $net] - 0.1}]um 300um [expr {[strap_y $net] - 0.1}]um
    label $net c m4
}

# REFERENCE
foreach net {vss vdd vbn vbp vbs pd ptat} {
    drop $net $core_port_x($net) $core_port_y
}

# START-UP
# Its ports are metal 2 stubs on its left edge, reached by risers from below.
foreach net {vss vbn pd vbp vdd} {
    set x $startup_riser_x($net)
    drop $net $x $startup_port_y($net)
    via2 $x $startup_port_y($net)
}

# DAC
# vbs leaves its bus at the right end and rises through the dummy column to
# the lowest strap. imaster turns right to the mirrors.
via2 364.5 12.95
drop vbs 364.5 12.95
via2 365.7 12.05
hline m3 12.05 365.7 372.2 0.4
box values 368um 12.05um 368um 12.05um
label imaster c m3
vline m3 372.2 12.05 27.125 0.4
via2 372.2 27.125

# supplies: the left vdd strap up into the channel, the vss rail by a riser
rect m2 0 78.9 1.5 85.3
via2 0.75 85.0
rect m3 0.4 84.65 1.1 85.35
via3 0.75 85.0
via1 2.9 5.75
via2 2.9 5.75
drop vss 2.9 5.75

# code pins: each stub goes down through m2 to an m3 pin on the bottom edge
foreach name {t0 t1 t2 t3 t4 th} step {0 1 2 3 4 5} {
    set x [expr {32.2 + 28.0 * $step}]
    rect m1 [expr {$x - 0.23}] 2.26 [expr {$x + 0.23}] 2.4
    via1 $x 2.43
    via2 $x 2.43
    rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 2.6
    pin $name m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4 [expr {7 + $step}]
}

# MIRRORS
via2 374.0 11.225
drop pd 374.0 11.225

# COMPARATOR
# in drops to iout1 under the comparator's left edge, away from its output.
via2 432.0 44.625
vline m3 432.0 44.625 53.375 0.4
via2 432.0 53.375
foreach {net x} {pd 435.5 vbp 452.99} {
    drop $net $x 66.0
}
via2 459.0 59.725
drop vdd 459.0 59.725
via2 460.5 47.925
drop vss 460.5 47.925
# the comparator's ring stands on the mirrors' ring
rect m1 440.0 46.9 450.0 47.7

# PINS
set right $macro_width
foreach {name y index} {vdd 85.0 1 vss 83.7 2 pd 82.6 16 ptat 81.8 17} {
    pin $name m4 0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}] $index
}

# outputs: each line turns down on its own riser and runs out at its own height
foreach {name line x y index} {
    iout1 44.625 477.5 43.0 3
    iout2 45.125 475.5 41.0 4
    iout3 45.625 473.5 39.0 5
    iout4 46.125 471.5 37.0 6
} {
    via2 $x $line
    vline m3 $x $line $y 0.4
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    pin $name m3 [expr {$right - 0.4}] [expr {$y - 0.2}] $right [expr {$y + 0.2}] $index
}

via2 461.3 53.925
rect m3 461.1 53.725 $right 54.125
pin cmp_out m3 [expr {$right - 0.4}] 53.725 $right 54.125 15

foreach {name x index} {cmp_en 433.5 13 cmp_rst 443.5 14} {
    rect m3 [expr {$x - 0.2}] 66.0 [expr {$x + 0.2}] $macro_height
    pin $name m3 [expr {$x - 0.2}] [expr {$macro_height - 0.4}] [expr {$x + 0.2}] $macro_height $index
}

select top cell
gds write snorra
lef write snorra -hide
quit -noprompt
