# PLACEMENT
# m is the master diode, 1 to 4 the outputs, D a dummy with every terminal on vss
set bottoms {
D 1 3 4 2 2 m 4 m 3 m 1 1 3 4 2 D
}
set tops {
D 1 2 3 4 m m 4 3 2 1 1 2 3 4 m m 4 3 2 1 D
}

set branches {m 1 2 3 4}
set pitch 5.0             ;# both rows, um
set track 0.5             ;# metal2 track pitch, um
set wire 0.32             ;# metal1 and metal2 wire width, um

# FLOOR PLAN (um)
# Bottoms are turned on their side, so the channel runs up and the poly of the
# whole row can be joined into one gate.
set bottom_y 12.0
set bottom_reach 8.145    ;# device centre to its contact centre
set top_y 32.3
set top_reach 2.145
set a_base 1.2            ;# first track under the bottom row
set b_base 22.0           ;# first track between the rows
set c_base 37.0           ;# first track over the top row
set ring_width 0.6
set tap_y 21.05           ;# substrate tap between the rows
set clamp_x -48.0         ;# pd clamp, in the free corner left of the bottom row
set clamp_y 12.0

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vwire {x y1 y2} {
    set half [expr {$::wire / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# A poly contact up to metal1, on poly drawn by the caller
proc gate_contact {x y} {
    square pc $x $y 0.17
    square locali $x $y 0.37
    square viali $x $y 0.17
    square metal1 $x $y 0.37
}

proc row_tokens {name} {
    set rows [split [string trim [set ::$name]] \n]
    if {[llength $rows] != 1} {
        error "table $name must be one row"
    }
    return [lindex $rows 0]
}

# Column x of a row, about the centre of the block
proc column_x {tokens column} {
    expr {($column - ([llength $tokens] - 1) / 2.0) * $::pitch}
}

# A branch's columns, outermost first and the left one first at equal distance
proc stack_order {tokens branch size} {
    set columns {}
    foreach token $tokens column [lsearch -all $tokens *] {
        if {$token eq $branch} {
            lappend columns [list $column [expr {abs([column_x $tokens $column])}] [column_x $tokens $column]]
        }
    }
    if {[llength $columns] != $size} {
        error "branch $branch has [llength $columns] devices in a row that needs $size"
    }
    set columns [lsort -real -index 2 $columns]
    return [lmap entry [lsort -real -decreasing -index 1 $columns] {lindex $entry 0}]
}

# DEVICES
foreach {cell w l} {out_mirrors_bottom 3 16 out_mirrors_top 8 4} {
    load $cell
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [dict create w $w l $l guard 0 topc 0 botc 0 viagate 0]]
}

load out_mirrors_clamp
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    [dict create w 0.42 l 0.5 guard 0 topc 0]]

load out_mirrors
box values 0 0 0 0

set bottom_tokens [row_tokens bottoms]
set top_tokens [row_tokens tops]
foreach tokens [list $bottom_tokens $top_tokens] {
    if {[lindex $tokens 0] ne "D" || [lindex $tokens end] ne "D"} {
        error "each row needs a dummy at both ends"
    }
}

foreach column [lsearch -all $bottom_tokens *] {
    getcell out_mirrors_bottom 90 child 0 0 parent [column_x $bottom_tokens $column]um ${bottom_y}um
}
foreach column [lsearch -all $top_tokens *] {
    getcell out_mirrors_top child 0 0 parent [column_x $top_tokens $column]um ${top_y}um
}

# NETS AND TRACKS
# Each net of a branch has its own metal2 track: b2 under the bottom row, b1,
# m and the gate between the rows, t1 to t3 and the outputs over the top row.
# Every terminal is a metal1 stripe from its contact to its track.
proc add_track {net region} {
    set index [llength [dict get $::region_nets $region]]
    dict lappend ::region_nets $region $net
    dict set ::track_y $net [expr {[set ::${region}_base] + $index * $::track}]
}

set region_nets [dict create a {} b {} c {}]
set track_y [dict create]
foreach branch $branches {add_track b2_$branch a}
foreach branch $branches {add_track b1_$branch b}
foreach branch $branches {add_track m_$branch b}
add_track imaster b
foreach net {t1 t2 t3} {
    foreach branch $branches {add_track ${net}_$branch c}
}
foreach branch [lrange $branches 1 end] {add_track iout$branch c}

proc drain_net {branch} {
    expr {$branch eq "m" ? "imaster" : "iout$branch"}
}

set track_ends [dict create]
proc terminal {net x y} {
    if {$net eq "vss"} {
        vwire $x $y [expr {$::ring_width / 2.0}]
        return
    }
    set ty [dict get $::track_y $net]
    set reach [expr {$ty > $y ? $::wire / 2.0 : -$::wire / 2.0}]
    vwire $x $y [expr {$ty + $reach}]
    square via1 $x $ty 0.26
    dict lappend ::track_ends $net $x
}

# BOTTOM ROW
# Stack from vss: vss b1 | b1 b2 | b2 m, with the lower contact first.  The
# upper stripes sit 1 um right of the device centre, clear of the stripes
# that come down from the top row.
set bottom_nets {{vss b1} {b2 b1} {b2 m}}
foreach branch $branches {
    foreach column [stack_order $bottom_tokens $branch 3] nets $bottom_nets {
        set x [column_x $bottom_tokens $column]
        set lower [expr {[lindex $nets 0] eq "vss" ? "vss" : "[lindex $nets 0]_$branch"}]
        terminal $lower $x [expr {$bottom_y - $bottom_reach}]
        terminal [lindex $nets 1]_$branch [expr {$x + 1.0}] [expr {$bottom_y + $bottom_reach}]
    }
}

# TOP ROW
# Stack from m: m t1 | t1 t2 | t2 t3 | t3 drain, with the left contact first
set top_nets {{m t1} {t1 t2} {t2 t3} {t3 d}}
foreach branch $branches {
    foreach column [stack_order $top_tokens $branch 4] nets $top_nets {
        set x [column_x $top_tokens $column]
        foreach net $nets side {-1 1} {
            set net [expr {$net eq "d" ? [drain_net $branch] : "${net}_$branch"}]
            set y [expr {[dict get $track_y $net] > $top_y ? $top_y + 3.9 : $top_y - 3.9}]
            terminal $net [expr {$x + $side * $top_reach}] $y
        }
    }
}

# GATES
# The active bottoms share one poly body and the active tops one poly bar
# under the row.  Two links at the centre join both to the imaster track.
# Poly is painted only off the diffusion, so no new device is formed.
for {set column 1} {$column < [llength $bottom_tokens] - 2} {incr column} {
    set x [column_x $bottom_tokens $column]
    rect poly [expr {$x + 1.55}] [expr {$bottom_y - 8.0}] [expr {$x + $pitch - 1.55}] [expr {$bottom_y + 8.0}]
}

set bar_low [expr {$top_y - 4.73}]
set bar_high [expr {$top_y - 4.1}]
set bar_y [expr {($bar_low + $bar_high) / 2.0}]
set top_first [expr {[column_x $top_tokens 1] - 2.0}]
set top_last [expr {[column_x $top_tokens [expr {[llength $top_tokens] - 2}]] + 2.0}]
rect poly $top_first $bar_low $top_last $bar_high

foreach x [list [expr {-$pitch / 2.0}] [expr {$pitch / 2.0}]] {
    set link_low [expr {$bottom_y + 7.5}]
    gate_contact $x $link_low
    gate_contact $x $bar_y
    vwire $x $link_low $bar_y
    square via1 $x [dict get $track_y imaster] 0.26
    dict lappend track_ends imaster $x
}

# TRACKS
# The ports run on to the sides of the block, imaster to the left and the
# outputs to the right, where the level above picks them up.
set port_x [expr {([llength $top_tokens] / 2.0) * $pitch}]
dict lappend track_ends imaster [expr {-$port_x}]
foreach branch {1 2 3 4} {dict lappend track_ends iout$branch $port_x}

foreach net [dict keys $track_ends] {
    set xs [lsort -real [dict get $track_ends $net]]
    set half [expr {$wire / 2.0}]
    set y [dict get $track_y $net]
    rect metal2 [expr {[lindex $xs 0] - $half}] [expr {$y - $half}] [expr {[lindex $xs end] + $half}] [expr {$y + $half}]
}

# POWER-DOWN CLAMP
# The generator centres the cell on its box, so the channel sits 0.155 um
# above the cell origin and the gate contact 0.33 um below it. Source and
# drain leave sideways before turning, because a straight run down or up
# would pass within 0.05 um of the gate contact's metal1.
box values 0 0 0 0
getcell out_mirrors_clamp child 0 0 parent ${clamp_x}um ${clamp_y}um
set channel_y [expr {$clamp_y + 0.155}]

rect metal1 [expr {$clamp_x - 1.5}] [expr {$channel_y - 0.21}] [expr {$clamp_x - 0.28}] [expr {$channel_y + 0.21}]
vwire [expr {$clamp_x - 1.34}] [expr {$channel_y + 0.21}] [expr {$ring_width / 2.0}]

rect metal1 [expr {$clamp_x + 0.28}] [expr {$channel_y - 0.21}] [expr {$clamp_x + 1.5}] [expr {$channel_y + 0.21}]
vwire [expr {$clamp_x + 1.34}] [expr {$channel_y - 0.21}] [expr {[dict get $track_y imaster] + $wire / 2.0}]
square via1 [expr {$clamp_x + 1.34}] [dict get $track_y imaster] 0.26

set pd_y [expr {$clamp_y - 0.9}]
rect metal1 [expr {$clamp_x - 0.23}] [expr {$pd_y - 0.2}] [expr {$clamp_x + 0.23}] [expr {$clamp_y - 0.215}]
square via1 $clamp_x $pd_y 0.26
rect metal2 [expr {-$port_x}] [expr {$pd_y - $wire / 2.0}] [expr {$clamp_x + $wire / 2.0}] [expr {$pd_y + $wire / 2.0}]

# DUMMIES
# Each dummy is covered by one metal1 plate that joins its source, drain and
# gate contact to the substrate ring.
set ring_x [expr {$port_x + 0.3}]
set ring_top [expr {$c_base + [llength [dict get $region_nets c]] * $track + 0.45}]

foreach side {-1 1} {
    set x [expr {$side * abs([column_x $bottom_tokens 0])}]
    set outer [expr {$x + $side * 2.1}]
    rect poly [expr {min($x + $side * 1.55, $outer + $side * 0.3)}] [expr {$bottom_y - 0.3}] [expr {max($x + $side * 1.55, $outer + $side * 0.3)}] [expr {$bottom_y + 0.3}]
    gate_contact $outer $bottom_y
    rect metal1 [expr {min($x - $side * 1.7, $outer + $side * 0.3)}] 0 [expr {max($x - $side * 1.7, $outer + $side * 0.3)}] [expr {$bottom_y + $bottom_reach + 0.15}]

    set x [expr {$side * abs([column_x $top_tokens 0])}]
    rect poly [expr {$x - 2.0}] $bar_low [expr {$x + 2.0}] $bar_high
    gate_contact $x $bar_y
    rect metal1 [expr {min($x - $side * 2.3, $side * $ring_x)}] [expr {$bar_low - 0.1}] [expr {max($x - $side * 2.3, $side * $ring_x)}] [expr {$top_y + 4.0}]
}

# SUBSTRATE RING
proc frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

set outer_x [expr {$ring_x + $ring_width}]
frame psd [expr {-$outer_x}] 0 $outer_x $ring_top $ring_width
frame locali [expr {-$outer_x}] 0 $outer_x $ring_top $ring_width
frame metal1 [expr {-$outer_x}] 0 $outer_x $ring_top $ring_width
set inset [expr {($ring_width - 0.17) / 2.0}]
frame psc [expr {-$outer_x + $inset}] $inset [expr {$outer_x - $inset}] [expr {$ring_top - $inset}] 0.17
frame viali [expr {-$outer_x + $inset}] $inset [expr {$outer_x - $inset}] [expr {$ring_top - $inset}] 0.17

# A tap across the block between the rows keeps every device within the
# latch-up distance of substrate.  It has no metal1, so the stripes cross it.
set half [expr {$ring_width / 2.0}]
rect psd [expr {-$outer_x}] [expr {$tap_y - $half}] $outer_x [expr {$tap_y + $half}]
rect locali [expr {-$outer_x}] [expr {$tap_y - $half}] $outer_x [expr {$tap_y + $half}]
rect psc [expr {-$ring_x - $inset}] [expr {$tap_y - 0.085}] [expr {$ring_x + $inset}] [expr {$tap_y + 0.085}]

# PORTS
proc port_label {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

port_label vss metal1 0 0.05 1
port_label imaster metal2 [expr {-$port_x}] [dict get $track_y imaster] 2
foreach branch {1 2 3 4} {
    port_label iout$branch metal2 $port_x [dict get $track_y iout$branch] [expr {$branch + 2}]
}
port_label pd metal2 [expr {-$port_x}] $pd_y 7

gds write out_mirrors
quit -noprompt
