# PLACEMENT
# Unit array of the beta multiplier: 2 a unit of MN2, 1 of MN1, 5 of MN5,
# 6 of MN6, D a dummy with every terminal on vss
set units {
D 2 2 2 2 2 2 2 2 1 5 6 1 2 2 2 2 2 2 2 2 D
}

# PMOS mirror: A a half of MP1, B a half of MP2, D a dummy on vdd
set pairs {
D A B B A D
}

# Resistor row: p a segment of R_P, c a segment of R_C, D a dummy with both
# ends on vss
set resistors {
D c c c c c c c p c c c c c c c c c c c c c p c c c c c c c c c c c c c c p c c c c c c c c c c c c c p c c c c c c c c c c c c c c p c c c c c c c c c c c c c c p c c c c c c c c c c c c c p c c c c c c c c c c c c c c p c c c c c c c c c c c c c p c c c c c c c c c c c c c c p c c c c c c c c c c c c c p c c c c c c c c c c c c c c p c c c c c c c c c c c c c p c c c c c c c c c c c c c c p c c c c c c c c c c c c c p c c c c c c c c c c c c c c p c c c c c c c c c c c c c c p c c c c c c c c c c c c c p c c c c c c c c c c c c c c p c c c c c c c c c c c c c p c c c c c c c c c c c c c c p c c c c c c c c c c c c c p c c c c c c c c c c c c c c p c c c c c c c c c c c c c p c c c c c c c c c c c c c c p c c c c c c c c c c c c c p c c c c c c c c c c c c c c p c c c c c c c c c c c c c c p c c c c c c c c c c c c c p c c c c c c c c c c c c c c p c c c c c c c c c c c c c p c c c c c c c D
}

# FLOOR PLAN (um)
set ring_width 0.6
set block_height 37.5
set segment_pitch 0.83
set segment_x0 1.3
set res_y 13.16
set strap_level 11.0          ;# met1 straps between neighbouring segments, from the row centre
set jump_level 10.3           ;# met2 jumps of R_C over a segment of R_P
set link_level 11.7           ;# met2 links of R_P
set cap_x 355.0
set vss_rail 25.93            ;# substrate tap between the resistors and the transistors
set vdd_rail 30.505           ;# n-well tap between the two PMOS rows
set well_x1 112.5

# Unit array. Each unit is a bottom (4/4) under a top (four fingers of 4/0.5)
# in one column, their gates joined by a poly bridge.
set unit_x0 3.5
set unit_pitch 5.0
set bottom_y 28.45
set top_y 33.45
set unit_tracks {s2 27.0 n1 30.65 n5 30.9 n6 30.9 n2 31.15 d5 32.5 d6 32.5 vbp 34.65 g2 35.9 vbn 36.4}

# Device rows: the diffusion edge that is fixed and the side of the gate contacts
set rows {
    a {bottom 27.0 gate bottom}
    b {top 33.0 gate top}
    l {bottom 26.45 gate top}
    u {top 36.55 gate bottom}
}
set row_a_link 28.0
set row_b_link 32.0
set row_b_gate 33.32

# Metal 4 track of each net that crosses the block. The slew-assist nodes at,
# au and ak are charged by fractions of a nanoamp at start-up and wake-up, so
# they stay clear of pd, pd_b and ptat_on_b, and ak has a free track on
# either side. The mode nets that pass ak run under the transistor band or
# along its top edge.
set levels {
    g6 25.1 m4 25.8 d3 26.5 x 27.2 g4 27.9 vbs 28.6 at 29.3 d6 30.0 d5 30.7
    au 31.4 vbn 32.1 ak 33.5 ptat 34.9 pd_b 35.6 pd 36.3 ptat_on_b 37.0
}

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::via${level}_draw
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc gate_contact {x y} {
    square pc $x $y 0.17
    square locali $x $y 0.37
    square viali $x $y 0.17
    square metal1 $x $y 0.37
}

proc label_at {name layer x y {index ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$index ne ""} {port make $index}
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc table_row {name} {
    set rows [split [string trim [set ::$name]] \n]
    if {[llength $rows] != 1} {error "table $name must be one row"}
    set tokens [lindex $rows 0]
    if {[lindex $tokens 0] ne "D" || [lindex $tokens end] ne "D"} {
        error "table $name needs a dummy at both ends"
    }
    return $tokens
}

# Met3 between two via pads, never under the minimum area
proc riser_metal {x y1 y2} {
    set low [expr {min($y1, $y2) - 0.165}]
    set high [expr {max(max($y1, $y2) + 0.165, $low + 0.6)}]
    rect metal3 [expr {$x - 0.21}] $low [expr {$x + 0.21}] $high
}

# A met1 point up to the metal 4 track of its net, through a met3 riser
set track_ends [dict create]
proc stack {net x y {from metal1}} {
    if {$from eq "metal1"} {via 1 $x $y}
    via 2 $x $y
    set level [dict get $::levels $net]
    riser_metal $x $y $level
    via 3 $x $level
    dict lappend ::track_ends $net $x
}

# A met1 point over to a met2 track at y2, through a met3 riser
proc riser {x y1 y2} {
    via 1 $x $y1
    via 2 $x $y1
    riser_metal $x $y1 $y2
    via 2 $x $y2
}

# DEVICES
# A generator cell with its gate contacts on one side is centred on its
# bounding box, so the diffusion sits 0.18 um (pfet) or 0.155 um (nfet) off
# the cell origin, away from the contacts.
set devices [dict create]
set made {}
proc device {name type w l nf x row {contacts 1}} {
    set side [dict get $::rows $row gate]
    set drawn [expr {$contacts ? $side : "none"}]
    set cell bias_core_[string map {. p} "${type}_${w}_${l}_${nf}_$drawn"]
    if {$cell ni $::made} {
        lappend ::made $cell
        load $cell
        sky130::sky130_fd_pr__${type}_01v8_draw [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
            [dict create w $w l $l nf $nf guard 0 topc [expr {$drawn eq "top"}] botc [expr {$drawn eq "bottom"}]]]
        load bias_core
    }

    if {[dict exists $::rows $row bottom]} {
        set bottom [dict get $::rows $row bottom]
    } else {
        set bottom [expr {[dict get $::rows $row top] - $w}]
    }
    set shift [expr {$type eq "pfet" ? 0.18 : 0.155}]
    set offset [expr {$drawn eq "none" ? 0 : $drawn eq "top" ? $shift : -$shift}]
    set width [expr {$nf * ($l + 0.29) + 0.29}]
    place $cell [expr {$x + $width / 2.0}] [expr {$bottom + $w / 2.0 + $offset}]

    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {lappend stripes [expr {$x + 0.145 + $i * ($l + 0.29)}]}
    set gap [expr {$type eq "pfet" ? 0.32 : 0.275}]   ;# diffusion edge to the middle of the gate contacts
    set bar_y [expr {$side eq "top" ? $bottom + $w + $gap : $bottom - $gap}]
    set bar_x1 [expr {$x + 0.31}]
    set bar_x2 [expr {$x + $width - 0.31}]
    if {$nf > 1} {hwire metal1 $bar_y $bar_x1 $bar_x2 0.23}
    dict set ::devices $name [dict create row $row stripes $stripes bottom $bottom top [expr {$bottom + $w}] \
        bar_y $bar_y bar_x1 $bar_x1 bar_x2 $bar_x2]
    return [expr {$x + $width}]
}

proc dev {name key} {dict get $::devices $name $key}
proc stripe {name index} {lindex [dev $name stripes] $index}
proc middle {name} {expr {([dev $name bottom] + [dev $name top]) / 2.0}}
proc gate_x {name} {expr {([dev $name bar_x1] + [dev $name bar_x2]) / 2.0}}

# A source stripe on to the tap rail of its row
proc to_rail {name index} {
    set x [stripe $name $index]
    switch [dev $name row] {
        a {vwire metal1 $x [dev $name top] $::vdd_rail 0.23}
        b {vwire metal1 $x [dev $name bottom] $::vdd_rail 0.23}
        l {vwire metal1 $x [dev $name bottom] $::vss_rail 0.23}
        u {vwire metal1 $x [dev $name top] [expr {$::block_height - $::ring_width / 2.0}] 0.23}
    }
}

# A gate contact drawn out 1 um to the right and stacked there, clear of the
# stacks on the device's own stripes
proc gate_tab {name net} {
    set x [expr {[dev $name bar_x2] + 1.0}]
    set y [dev $name bar_y]
    rect metal1 [dev $name bar_x2] [expr {$y - 0.115}] $x [expr {$y + 0.115}]
    stack $net $x $y
}

proc link {first second y} {
    hwire metal1 $y [expr {[stripe $first end] - 0.115}] [expr {[stripe $second 0] + 0.115}]
}

proc gate_link {first second} {
    rect metal1 [dev $first bar_x2] [expr {[dev $first bar_y] - 0.115}] [dev $second bar_x1] [expr {[dev $first bar_y] + 0.115}]
}

# Every terminal of a dummy on its rail
proc cover {name rail} {
    set bar [dev $name bar_y]
    rect metal1 [expr {[stripe $name 0] - 0.115}] [expr {min($rail, $bar - 0.115)}] \
        [expr {[stripe $name end] + 0.115}] [expr {max($rail, $bar + 0.115)}]
}

foreach {cell parameters} {
    bias_core_bottom {w 4 l 4}
    bias_core_top {w 4 l 0.5 nf 4}
} {
    load $cell
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        $parameters {guard 0 topc 0 botc 0}]
}

set segments [table_row resistors]
load bias_core_segments
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
    [dict create l 20 nx [llength $segments] guard 0]]
load bias_core_inject
sky130::sky130_fd_pr__res_generic_po_draw [dict merge [sky130::sky130_fd_pr__res_generic_po_defaults] \
    {w 0.33 l 2 guard 0}]
load bias_core_cc
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 10 l 10}]

load bias_core
box values 0 0 0 0

# RESISTOR ROW
proc segment_x {index} {expr {$::segment_x0 + $index * $::segment_pitch}}
proc pad_y {side level} {expr {$::res_y + $side * $level}}
set last_segment [expr {[llength $segments] - 1}]
set block_width [expr {[segment_x $last_segment] + 0.175 + 0.5 + $ring_width}]
place bias_core_segments [segment_x [expr {$last_segment / 2.0}]] $res_y

proc strap {from to side} {
    set y [pad_y $side $::strap_level]
    hwire metal1 $y [expr {[segment_x $from] - 0.125}] [expr {[segment_x $to] + 0.125}]
    return [list metal1 [expr {([segment_x $from] + [segment_x $to]) / 2.0}] $y]
}

proc jump {from to side level} {
    set y [pad_y $side $level]
    via 1 [segment_x $from] $y
    via 1 [segment_x $to] $y
    hwire metal2 $y [segment_x $from] [segment_x $to]
    return [list metal2 [expr {([segment_x $from] + [segment_x $to]) / 2.0}] $y]
}

# A chain enters at the top of its first segment, and its links alternate
# between the bottom and the top ends. names maps a count of segments to the
# net that follows them.
proc chain {indices names} {
    for {set i 1} {$i < [llength $indices]} {incr i} {
        set from [lindex $indices [expr {$i - 1}]]
        set to [lindex $indices $i]
        set side [expr {$i % 2 ? -1 : 1}]
        if {abs($to - $from) == 1} {
            set spot [strap $from $to $side]
        } elseif {[lindex $::segments $from] eq "p"} {
            set spot [jump $from $to $side $::link_level]
        } else {
            set spot [jump $from $to $side $::jump_level]
        }
        if {[dict exists $names $i]} {label_at [dict get $names $i] {*}$spot}
    }
}

# R_P runs from s2 on the left, R_C from x on the right
set rp [lsearch -all $segments p]
set rc [lreverse [lsearch -all $segments c]]
chain $rp {4 r1 8 r2 12 r3 16 r4 20 r5 24 r6 28 r7 29 r8 30 r9}
chain $rc {40 c1 80 c2 120 c3 160 c4 200 c5 240 c6 280 c7 320 c8 360 c9 400 c10 404 c11 408 c12 412 c13 416 c14}

# Dummies to the ring sides. R_C ends through the left dummy, R_P straight down.
foreach side {-1 1} {
    set y [pad_y $side $strap_level]
    hwire metal1 $y $ring_width [expr {[segment_x 0] + 0.125}]
    hwire metal1 $y [expr {[segment_x $last_segment] - 0.125}] [expr {$block_width - $ring_width}]
}
strap [lindex $rc end] 0 1
vwire metal1 [segment_x [lindex $rp end]] $ring_width [pad_y -1 10.0] 0.25

set top_pad [pad_y 1 $link_level]
riser [segment_x [lindex $rp 0]] $top_pad [dict get $unit_tracks s2]
stack x [segment_x [lindex $rc 0]] $top_pad

# COMPENSATION
# The MIM sits over the resistor row. Its bottom plate goes down to the ring on
# met3, its top plate up to the d3 track on met4.
place bias_core_cc $cap_x $res_y
rect metal3 [expr {$cap_x - 0.5}] 0.3 [expr {$cap_x + 0.5}] [expr {$res_y - 5.0}]
via 1 $cap_x 0.3
via 2 $cap_x 0.3
rect metal4 [expr {$cap_x - 1.0}] [expr {$res_y + 4.5}] [expr {$cap_x + 1.0}] [dict get $levels d3]
dict lappend track_ends d3 $cap_x

# UNIT ARRAY
set unit_kinds [table_row units]
set unit_nets {
    1 {gate vbn drain vbn inner n1 source vss}
    2 {gate g2 drain vbp inner n2 source s2}
    5 {gate vbn drain d5 inner n5 source vss}
    6 {gate vbn drain d6 inner n6 source vss}
}
set unit_ends [dict create]
proc track {net} {dict get $::unit_tracks $net}
proc unit_via {net x} {
    via 1 $x [track $net]
    dict lappend ::unit_ends $net $x
}

foreach kind $unit_kinds column [lsearch -all $unit_kinds *] {
    set x [expr {$unit_x0 + $column * $unit_pitch}]
    place bias_core_bottom $x $bottom_y
    place bias_core_top $x $top_y
    rect poly [expr {$x - 1.435}] [expr {$bottom_y + 2.13}] [expr {$x + 1.435}] [expr {$top_y - 2.13}]
    rect poly [expr {$x - 1.435}] [expr {$top_y + 2.13}] [expr {$x + 1.435}] [expr {$top_y + 2.615}]
    set gate_y [expr {$top_y + 2.45}]
    gate_contact $x $gate_y

    if {$kind eq "D"} {
        rect metal1 [expr {$x - 2.26}] $vss_rail [expr {$x + 2.26}] [expr {$gate_y + 0.185}]
        continue
    }
    set nets [dict get $unit_nets $kind]

    # inner node: bottom drain and top sources on one bar between the rows
    set inner [track [dict get $nets inner]]
    hwire metal1 $inner [expr {$x - 1.695}] [expr {$x + 2.26}] 0.32
    foreach dx {-1.58 0 1.58} {vwire metal1 [expr {$x + $dx}] $inner [expr {$top_y - 2.0}] 0.23}
    vwire metal1 [expr {$x + 2.145}] [expr {$bottom_y + 2.0}] $inner 0.23
    if {$kind ni {5 6}} {unit_via [dict get $nets inner] $x}

    set source [expr {$x - 2.145}]
    if {[dict get $nets source] eq "vss"} {
        vwire metal1 $source [expr {$bottom_y - 2.0}] $vss_rail 0.23
    } else {
        unit_via s2 $source
    }

    set drain [dict get $nets drain]
    foreach dx {-0.79 0.79} {
        if {$drain eq "vbn"} {vwire metal1 [expr {$x + $dx}] [expr {$top_y + 2.0}] [track vbn] 0.23}
        unit_via $drain [expr {$x + $dx}]
    }

    set gate [dict get $nets gate]
    if {$gate eq "vbn"} {vwire metal1 $x $gate_y [track vbn] 0.37}
    unit_via $gate $x
}

# The d5 and d6 straps meet the centre stripe of their unit's top, which is
# its inner node, so they leave on met3 without a via1 there.
set unit_centre [dict create]
foreach kind {5 6} {
    set x [expr {$unit_x0 + [lsearch $unit_kinds $kind] * $unit_pitch}]
    dict set unit_centre $kind $x
    stack d$kind $x [track d$kind] metal2
    label_at n$kind metal1 [expr {$x + 1.0}] [track n$kind]
}

# PMOS MIRROR AND CTAT CHAIN
# Row b holds the mirror, the second half of the chain and the I_T mirror, row a
# the first half, the I_U copy, the pd pfets and the mode pfets, with the vdd
# tap between them.
set pair_kinds [table_row pairs]
set x [expr {$well_x1 + 0.5}]
set halves {A {mp1a mp1b} B {mp2a mp2b}}
set pair_names {}
foreach kind $pair_kinds index [lsearch -all $pair_kinds *] {
    if {$kind eq "D"} {
        set name pair_dummy$index
    } else {
        set name [lindex [dict get $halves $kind] 0]
        dict set halves $kind [lrange [dict get $halves $kind] 1 end]
    }
    lappend pair_names $name
    set x [expr {[device $name pfet 2 8 1 $x b] + 0.5}]
}
set chain_b {mp3f mp3g mp3h mp3i mp3j}
foreach name $chain_b {set x [expr {[device $name pfet 2 16 1 $x b] + 0.5}]}

# The I_T mirror ends row b, next to the NMOS rows that take at and ak.
set x [device xmpt pfet 0.5 4 1 [expr {$x + 0.44}] b]
set x [device xmpm pfet 0.5 4 1 [expr {$x + 0.5}] b]
set well_x2 [expr {$x + 0.5}]
set nmos_x0 [expr {$well_x2 + 1.6}]

set x [expr {$well_x1 + 0.5}]
set chain_a {mp3a mp3b mp3c mp3d mp3e}
foreach name $chain_a {set x [expr {[device $name pfet 2 16 1 $x a] + 0.5}]}
foreach {name w l at} {
    xmpkb 3 20 0
    xmpkt 3 2.5 0
    xmpi 0.42 0.5 0.92
    xmpd_vbp 0.42 0.5 1.92
    xmpd_vbs 0.42 0.5 1.42
    xmpa2 0.42 0.5 0
    xmpa1 0.42 0.5 0
    xms4d 0.42 0.5 1.92
    xmp6s 0.42 0.5 1.42
} {
    set x [expr {[device $name pfet $w $l 1 [expr {$x + $at}] a] + 0.5}]
}

# mirror
foreach name $pair_names {
    if {[string match pair_dummy* $name]} {cover $name $vdd_rail}
}
to_rail mp1a 0
to_rail mp2a 0
link mp2a mp2b $row_b_link
label_at p2 metal1 [expr {([stripe mp2a 1] + [stripe mp2b 0]) / 2.0}] $row_b_link
set p1_y 31.35
via 1 [stripe mp1a 1] $p1_y
via 1 [stripe mp1b 0] $p1_y
hwire metal2 $p1_y [stripe mp1a 1] [stripe mp1b 0]
label_at p1 metal2 [expr {[stripe mp1a 1] + 1.0}] $p1_y

set mirror_y 31.85
via 1 [stripe mp2b 1] $mirror_y
vwire metal2 [stripe mp2b 1] $mirror_y $row_b_gate
set vbn_x [stripe mp1b 1]
riser $vbn_x $mirror_y [track vbn]
riser_metal $vbn_x $mirror_y [dict get $levels vbn]
via 3 $vbn_x [dict get $levels vbn]
dict lappend track_ends vbn $vbn_x
dict lappend unit_ends vbn $vbn_x

# chain
to_rail mp3a 0
foreach first [lrange $chain_a 0 end-1] second [lrange $chain_a 1 end] index {a b c d} {
    link $first $second $row_a_link
    label_at p3$index metal1 [expr {[stripe $first end] + 0.4}] $row_a_link
}
foreach first [lrange $chain_b 0 end-1] second [lrange $chain_b 1 end] index {f g h i} {
    link $first $second $row_b_link
    label_at p3$index metal1 [expr {[stripe $first end] + 0.4}] $row_b_link
}
set p3e_y 28.5
via 1 [stripe mp3e 1] $p3e_y
hwire metal2 $p3e_y [stripe mp3f 0] [stripe mp3e 1]
vwire metal2 [stripe mp3f 0] $p3e_y 31.35
via 1 [stripe mp3f 0] 31.35
label_at p3e metal2 [expr {[stripe mp3f 0] + 2.0}] $p3e_y
stack d3 [stripe mp3j 1] 31.6

# gates on vbp: row a by met1 under the row, row b on a met2 track over it,
# both joined to the unit array's vbp track by one met3 riser
foreach first [lrange $chain_a 0 end-1] second [lrange $chain_a 1 end] {gate_link $first $second}
set vbp_x [expr {[dev mp1a bar_x1] + 0.6}]
riser $vbp_x [dev mp3a bar_y] [track vbp]
via 2 $vbp_x $row_b_gate
dict lappend unit_ends vbp $vbp_x
foreach name [concat $pair_names $chain_b] {
    if {![string match pair_dummy* $name]} {via 1 [gate_x $name] $row_b_gate}
}
hwire metal2 $row_b_gate [expr {$vbp_x - 0.14}] 245.15

# slew assist and pd pfets
to_rail xmpkb 0
link xmpkb xmpkt $row_a_link
label_at pk metal1 [expr {([stripe xmpkb 1] + [stripe xmpkt 0]) / 2.0}] $row_a_link
gate_link xmpkb xmpkt
stack vbs [gate_x xmpkb] [dev xmpkb bar_y]
stack au [stripe xmpkt 1] [middle xmpkt]

to_rail xmpt 1
to_rail xmpm 0
gate_link xmpt xmpm
rect metal1 [expr {[stripe xmpt 0] - 0.115}] [expr {[dev xmpt top] - 0.2}] [expr {[dev xmpt bar_x1] + 0.2}] [expr {[dev xmpt bar_y] + 0.115}]
stack at [gate_x xmpt] [dev xmpt bar_y]
stack ak [stripe xmpm 1] [middle xmpm]

to_rail xmpi 0
to_rail xmpd_vbp 0
to_rail xmpd_vbs 0
set pd_x [expr {[dev xmpi bar_x2] + 1.0}]
rect metal1 [dev xmpi bar_x2] [expr {[dev xmpi bar_y] - 0.115}] $pd_x [expr {[dev xmpi bar_y] + 0.115}]
stack pd $pd_x [dev xmpi bar_y]
stack pd_b [stripe xmpi 1] [middle xmpi]
gate_link xmpd_vbp xmpd_vbs
stack pd_b [expr {([dev xmpd_vbp bar_x2] + [dev xmpd_vbs bar_x1]) / 2.0}] [dev xmpd_vbp bar_y]
riser [stripe xmpd_vbp 1] [middle xmpd_vbp] $row_b_gate
stack vbs [stripe xmpd_vbs 1] [middle xmpd_vbs]

# NAND pull-ups, drains joined, ptat gate out to the port riser
gate_link xmpd_vbs xmpa2
to_rail xmpa2 0
to_rail xmpa1 1
link xmpa2 xmpa1 [middle xmpa1]
stack ptat_on_b [stripe xmpa2 1] [middle xmpa2]
set ptat_x [expr {[dev xmpa1 bar_x2] + 1.0}]
rect metal1 [dev xmpa1 bar_x2] [expr {[dev xmpa1 bar_y] - 0.115}] $ptat_x [expr {[dev xmpa1 bar_y] + 0.115}]
via 3 $ptat_x [dict get $levels ptat]
dict lappend track_ends ptat $ptat_x

# mode switches xms4d and xmp6s on one gate
to_rail xms4d 0
stack m4 [stripe xms4d 1] [middle xms4d]
gate_link xms4d xmp6s
stack ptat_on_b [expr {([dev xms4d bar_x2] + [dev xmp6s bar_x1]) / 2.0}] [dev xms4d bar_y]
stack d3 [stripe xmp6s 0] [middle xmp6s]
stack g6 [stripe xmp6s 1] [middle xmp6s]

# NMOS ROWS
# Row l: the I_T copy, the CTAT and PTAT-share devices with MN4's vbs switch,
# and past xrl4 the g6 clamp and the NAND's pull-downs, sources down to the
# tap. Row u: the pd switches, MNB, the I_U mirror and the ak diode, sources
# up to the ring. The slew-assist nodes enter both rows from the left, which
# keeps their tracks beside the pd tracks short.
set x $nmos_x0
foreach {name w l nf gap} {
    xmti 0.5 10 1 0.5
    xmti2 0.5 10 1 1.34
    xmn3 4 4 1 0.92
    xmn4 2 2 1 0.62
    xms4v 1 0.5 1 1.27
    xmn5c 1 4 1 0.92
    xmn6c 1 4 1 0
} {
    set x [expr {[device $name nfet $w $l $nf $x l] + $gap}]
}
set xrl4_x [expr {[stripe xmn6c 1] + 2.5}]
set x [expr {$xrl4_x + 1.5}]
foreach {name gap} {xmn6s 2.42 xmna2 2.42 xmna1 0} {
    set x [expr {[device $name nfet 0.42 0.5 1 $x l] + $gap}]
}
set x $nmos_x0
foreach {name w l nf gap} {
    xmni 0.42 0.5 1 0.92
    xmpd_vbn 0.42 0.5 1 0.92
    xmpd_d3 0.42 0.5 1 0.92
    xmpd_ak 0.42 0.5 1 0.97
    xmnb 3 0.5 3 0.92
    xmnu 1 4 1 0.42
    xmnm 1 4 2 0.84
    xmnk 0.42 16.8 1 0.5
    xmnk2 0.42 16.8 1 0
} {
    set x [expr {[device $name nfet $w $l $nf $x u [expr {![string match xmnk* $name]}]] + $gap}]
}

# I_T copy
to_rail xmti2 1
link xmti xmti2 [middle xmti]
label_at nt metal1 [expr {([stripe xmti 1] + [stripe xmti2 0]) / 2.0}] [middle xmti]
gate_link xmti xmti2
# The vbn riser sits under the pd switch's own vbn riser, clear of the d3
# riser of the next switch.
stack vbn [stripe xmpd_vbn 1] [dev xmti bar_y]
stack at [stripe xmti 0] [middle xmti]

# CTAT and PTAT share
to_rail xmn3 0
stack d3 [stripe xmn3 1] 27.2
stack x [gate_x xmn3] [dev xmn3 bar_y]
stack x [stripe xmn4 0] 27.2
stack g4 [gate_x xmn4] [dev xmn4 bar_y]
stack m4 [stripe xmn4 1] 28.1
link xmn4 xms4v [middle xms4v]
link xms4v xmn5c [middle xms4v]
gate_tab xms4v ptat_on_b
stack vbs [stripe xmn5c 0] [middle xmn5c]
stack d3 [gate_x xmn5c] [dev xmn5c bar_y]
stack d5 [stripe xmn5c 1] [middle xmn5c]
stack vbs [stripe xmn6c 0] [middle xmn6c]
stack g6 [gate_x xmn6c] [dev xmn6c bar_y]
stack d6 [stripe xmn6c 1] [middle xmn6c]

# g6 clamp and NAND pull-downs
to_rail xmn6s 0
stack g6 [stripe xmn6s 1] [middle xmn6s]
gate_tab xmn6s ptat_on_b
to_rail xmna2 0
link xmna2 xmna1 [middle xmna1]
label_at na metal1 [expr {([stripe xmna2 1] + [stripe xmna1 0]) / 2.0}] [middle xmna1]
gate_tab xmna2 pd_b
stack ptat_on_b [stripe xmna1 1] [middle xmna1]
gate_tab xmna1 ptat

# pd switches, gates joined under the row
set switches {xmni xmpd_vbn xmpd_d3 xmpd_ak}
foreach name $switches {to_rail $name 0}
foreach first [lrange $switches 0 end-1] second [lrange $switches 1 end] {gate_link $first $second}
set pd_gate [expr {[dev xmni bar_x1] - 1.0}]
rect metal1 $pd_gate [expr {[dev xmni bar_y] - 0.115}] [dev xmni bar_x1] [expr {[dev xmni bar_y] + 0.115}]
stack pd $pd_gate [dev xmni bar_y]
foreach name $switches net {pd_b vbn d3 ak} {stack $net [stripe $name 1] [middle $name]}

# MNB: sources up to the ring, drains on a met2 strap
set strap_y 34.0
foreach index {0 2} {to_rail xmnb $index}
foreach index {1 3} {via 1 [stripe xmnb $index] $strap_y}
hwire metal2 $strap_y [stripe xmnb 1] [stripe xmnb 3]
stack vbs [stripe xmnb 1] $strap_y metal2
stack ak [expr {([stripe xmnb 2] + [stripe xmnb 3]) / 2.0}] [dev xmnb bar_y]

# I_U mirror. xmnm's two fingers share a source in the middle, and its outer
# drains are joined on met2.
to_rail xmnu 1
to_rail xmnm 1
gate_link xmnu xmnm
stack au [stripe xmnu 0] [middle xmnu]
stack au [gate_x xmnu] [dev xmnu bar_y]

# ak diode. Its two gates are joined by poly under the nk contact and
# contacted once, beside the drain. A contact bar along 34 um of gate would
# add some 8 fF to ak, which only about a nanoamp charges.
link xmnm xmnk 36.3
stack ak [stripe xmnm 0] [middle xmnm]
via 1 [stripe xmnm 2] [middle xmnm]
hwire metal2 [middle xmnm] [stripe xmnm 0] [stripe xmnm 2]
link xmnk xmnk2 36.3
label_at nk metal1 [expr {([stripe xmnk 1] + [stripe xmnk2 0]) / 2.0}] 36.3
to_rail xmnk2 1
set bar [dev xmnk bar_y]
set bottom [dev xmnk bottom]
rect poly [expr {[stripe xmnk 1] - 0.5}] [expr {$bar - 0.165}] [expr {[stripe xmnk2 0] + 0.5}] [expr {$bottom - 0.1}]
set x [expr {[stripe xmnk 0] + 0.9}]
rect poly [expr {$x - 0.25}] [expr {$bar - 0.165}] [expr {$x + 0.25}] [expr {$bottom - 0.1}]
gate_contact $x $bar
rect metal1 [expr {[stripe xmnk 0] - 0.115}] [expr {$bar - 0.185}] [expr {$x + 0.185}] [expr {$bottom + 0.1}]

# SMALL POLY RESISTORS
# xrl2 (vbn to g2) between the unit array and the n-well, xrl4 (d3 to g4)
# right of MN6c. The loop bench injects across both.
set x [expr {$well_x1 - 0.6}]
place bias_core_inject $x 31.8
stack vbn $x 29.0
riser $x 33.2 [track g2]
dict lappend unit_ends g2 $x

set x $xrl4_x
place bias_core_inject $x 29.9
stack d3 $x 27.2
stack g4 $x 32.5

# UNIT ARRAY TRACKS
dict lappend unit_ends s2 [segment_x [lindex $rp 0]]
dict for {net xs} $unit_ends {
    set xs [lsort -real $xs]
    hwire metal2 [track $net] [expr {[lindex $xs 0] - 0.13}] [expr {[lindex $xs end] + 0.13}]
}
foreach net {s2 n1 n2 g2} {
    label_at $net metal2 [expr {[lindex [lsort -real [dict get $unit_ends $net]] 0] + 0.5}] [track $net]
}
foreach kind {5 6} {
    label_at d$kind metal2 [expr {[dict get $unit_centre $kind] + 0.5}] [track d$kind]
}

# METAL 4 TRACKS
dict for {net xs} $track_ends {
    set xs [lsort -real $xs]
    hwire metal4 [dict get $levels $net] [expr {[lindex $xs 0] - 0.165}] [expr {[lindex $xs end] + 0.165}]
}
foreach net {d3 x g4 at au ak pd_b d6 g6 m4 ptat_on_b} {
    label_at $net metal4 [expr {[lindex [lsort -real [dict get $track_ends $net]] 0] + 0.5}] [dict get $levels $net]
}

# RAILS, WELL AND RING
proc tap_rail {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.42}] [expr {$y - 0.085}] [expr {$x2 - 0.42}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
    hwire metal1 $y $x1 $x2 0.5
}
tap_rail psd psc $ring_width [expr {$block_width - $ring_width}] $vss_rail
rect nwell $well_x1 26.5 $well_x2 33.6
tap_rail nsd nsc [expr {[stripe mp3a 0] - 0.115}] [dev xmpm bar_x2] $vdd_rail

proc frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}
frame psd 0 0 $block_width $block_height $ring_width
frame locali 0 0 $block_width $block_height $ring_width
frame metal1 0 0 $block_width $block_height $ring_width
set inset [expr {($ring_width - 0.17) / 2.0}]
frame psc $inset $inset [expr {$block_width - $inset}] [expr {$block_height - $inset}] 0.17
frame viali $inset $inset [expr {$block_width - $inset}] [expr {$block_height - $inset}] 0.17

# PORTS
# Every port reaches the top edge on met3, vss from the ring.
set edge [expr {$block_height - 0.15}]
proc port_riser {name index x y {from metal2}} {
    if {$from eq "metal1"} {via 1 $x $y}
    if {$from eq "metal4"} {via 3 $x $y} else {via 2 $x $y}
    rect metal3 [expr {$x - 0.21}] [expr {min($y - 0.165, $::block_height - 0.6)}] [expr {$x + 0.21}] $::block_height
    label_at $name metal3 $x $::edge $index
}
via 1 90.0 [expr {$block_height - $ring_width / 2.0}]
port_riser vss 2 90.0 [expr {$block_height - $ring_width / 2.0}]
port_riser vdd 1 135.0 $vdd_rail metal1
port_riser vbp 3 245.0 $row_b_gate
port_riser vbn 4 145.0 [track vbn]
port_riser vbs 5 280.0 [dict get $levels vbs] metal4
port_riser pd 6 249.0 [dict get $levels pd] metal4
port_riser ptat 7 $ptat_x [dev xmpa1 bar_y] metal1

gds write bias_core
quit -noprompt
