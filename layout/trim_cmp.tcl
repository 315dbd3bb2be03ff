# PLACEMENT
# Rows from the bottom: n1 and p1 hold the reset switches, both inverters
# and the nfet bias, p2 and n2 the enable and reset logic and the bias pfets.
# Every gate faces its row's gate channel, except the two switches, whose
# gates face the outer channel so that in and out1 can leave the switch on
# opposite sides of the input pair.
# name row x w l left gate right
set devices {
    xmtp  p1  2.2   0.42 1    in         rst_gate_b out1
    xmp1  p1  5.0   1    1    out1       in         p1_src
    xmp1s p1  8.74  0.42 4    p1_src     vbp        p1_top
    xmp1e p1  12.23 0.84 0.5  p1_top     en_b       vdd
    xmp1o p1  13.97 0.84 0.5  vdd        enable     out1
    xmp2  p1  16.1  0.5  1    out        out1       p2_src
    xmp2s p1  21.74 0.42 8    p2_src     vbp        p2_mid
    xmp2r p1  27.23 0.84 0.5  p2_mid     rst_gate   p2_top
    xmp2e p1  28.97 0.84 0.5  p2_top     en_b       vdd

    xmtn  n1  2.2   0.42 1    in         rst_gate   out1
    xmn1  n1  5.0   1    2    out1       in         n1_src
    xmn1s n1  9.13  4    4    n1_src     vbn        vss
    xmn2r n1  12.335 0.42 0.15 vss       rst_gate   out
    xmn2o n1  13.5  0.42 0.15 vss        en_b       out
    xmn2  n1  16.1  0.5  2    out        out1       n2_src
    xmn2s n1  20.13 2    4    n2_src     vbn        vss
    xmnb  n1  25.26 1    4    vss        vbn        vbn
    xmnbo n1  28.4  0.42 0.15 vbn        en_b       vss

    xmpe  p2  2.5   0.84 0.5  vdd        en         en_n
    xmpo1 p2  4.5   0.84 0.5  vdd        pd         nor_mid
    xmpo2 p2  6.5   0.84 0.5  nor_mid    en_n       enable
    xmpeb p2  8.5   0.84 0.5  vdd        enable     en_b
    xmpn2 p2  10.5  0.84 0.5  vdd        enable     rst_gate_b
    xmpn1 p2  12.5  0.84 0.5  rst_gate_b rst        vdd
    xmpg  p2  14.5  0.84 0.5  vdd        rst_gate_b rst_gate
    xmpbe p2  16.5  0.84 0.5  vdd        en_b       bias_top
    xmpb  p2  21.99 0.42 8    bias_top   vbp        vbn

    xmne  n2  2.5   0.42 0.15 vss        en         en_n
    xmno1 n2  4.5   0.42 0.15 vss        pd         enable
    xmno2 n2  6.5   0.42 0.15 enable     en_n       vss
    xmneb n2  8.5   0.42 0.15 vss        enable     en_b
    xmnn2 n2  10.5  0.42 0.15 vss        enable     nand_mid
    xmnn1 n2  12.5  0.42 0.15 nand_mid   rst        rst_gate_b
    xmng  n2  14.5  0.42 0.15 vss        rst_gate_b rst_gate
}
set outward_gates {xmtp xmtn}

# ROWS
# edge is the diffusion edge on the gate channel's side, side is +1 where
# that channel lies above the row, rail is the centre of the row's supply rail
# row kind edge side gate_channel outer_channel rail
set rows {
    n1 n 5.0   1  g1 n1s 0.3
    p1 p 9.3   -1 g1 p1s 12.1
    p2 p 13.74 1  g2 p2s 12.1
    n2 n 16.95 -1 g2 n2s 18.1
}

# TRACKS
# Metal2, one level a line; nets on one level never overlap
# channel y nets
set tracks {
    n1s 2.85  {rst_gate}
    n1s 3.4   {out1}
    g1  5.75  {in vbn}
    g1  6.3   {out}
    g1  6.85  {rst_gate}
    g1  7.4   {en_b}
    g1  7.95  {enable out1}
    g1  8.5   {vbp}
    p1s 10.8  {out1}
    p1s 11.35 {rst_gate_b}
    g2  14.55 {en_n rst_gate_b vbp}
    g2  15.1  {enable rst_gate vbn}
    g2  15.65 {en en_b}
    g2  16.2  {pd rst}
}

# VERTICALS
# Metal1 from a drain or source to its tracks, with a tab to the contact
# where the wire sits beside it. Each stays 0.14 um clear of the gate
# contacts next to it.
# net x terminals channels
set verticals {
    in         1.555  {xmtp.l xmtn.l}   {g1}
    out1       3.6    {xmtp.r}          {p1s}
    out1       3.35   {xmtn.r}          {n1s}
    out1       14.365 {xmp1o.r}         {p1s}
    out        14.8   {xmp2.l xmn2.l}   {g1}
    out        12.8   {xmn2r.r}         {g1}
    vbn        27.75  {xmnb.r}          {g1}
    en_n       3.015  {xmpe.r xmne.r}   {g2}
    enable     5.5    {xmno1.r}         {g2}
    enable     7.015  {xmpo2.r}         {g2}
    en_b       9.015  {xmpeb.r xmneb.r} {g2}
    rst_gate_b 11.5   {xmpn2.r}         {g2}
    rst_gate_b 13.015 {xmnn1.r}         {g2}
    rst_gate   15.015 {xmpg.r xmng.r}   {g2}
    vbn        26.27  {xmpb.r}          {g2}
}

# STRAPS
# Metal3 between a net's tracks in the channels named, top being the upper
# edge of the block. rst_gate takes a second strap near the switches, so its
# track under the n1 row runs only a short way beside out1's.
# net x channels
set straps {
    en         2.5    {g2 top}
    pd         4.5    {g2 top}
    rst_gate   7.0    {n1s g1}
    enable     9.5    {g1 g2}
    rst_gate_b 11.5   {p1s g2}
    rst        12.5   {g2 top}
    en_b       13.5   {g1 g2}
    out1       16.1   {n1s g1 p1s}
    rst_gate   18.0   {g1 g2}
    vbp        21.99  {g1 g2 top}
    vbn        26.27  {g1 g2}
}

# OUTLINE (um)
set width 30.8
set height 18.4
set ring_width 0.6
set well {1.0 8.75 29.8 14.3}
set vdd_y 12.1

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc vwire {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

proc via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc via2 {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

proc track_y {channel net} {
    if {![dict exists $::track_y $channel $net]} {
        error "no track for $net in $channel"
    }
    dict get $::track_y $channel $net
}

proc tap {channel net x} {
    dict lappend ::track_taps [list $channel $net] $x
}

set track_y [dict create]
foreach {channel y nets} $tracks {
    foreach net $nets {dict set track_y $channel $net $y}
}
set track_taps [dict create]

# DEVICES
# The generator centres its bounding box, so the diffusion of a device with
# its gate contact on one side sits 0.18 um (pfet) or 0.155 um (nfet) off
# the cell origin, away from the contact.
set row_table [dict create]
foreach {row kind edge side gate_channel outer_channel rail} $rows {
    dict set row_table $row [list $kind $edge $side $gate_channel $outer_channel $rail]
}

set geometry [dict create]
foreach {name row x w l left gate right} $devices {
    lassign [dict get $row_table $row] kind edge side gate_channel outer_channel rail
    set gate_side [expr {$name in $outward_gates ? -$side : $side}]
    if {$side > 0} {
        set low [expr {$edge - $w}]
        set high $edge
    } else {
        set low $edge
        set high [expr {$edge + $w}]
    }
    set reach [expr {$kind eq "p" ? 0.32 : 0.275}]   ;# diffusion edge to gate contact centre
    set shift [expr {$kind eq "p" ? 0.18 : 0.155}]
    set gate_y [expr {$gate_side > 0 ? $high + $reach : $low - $reach}]
    set origin_y [expr {($low + $high) / 2.0 + $gate_side * $shift}]

    set cell trim_cmp_${kind}fet_[string map {. p} $w]_[string map {. p} $l]_[expr {$gate_side > 0 ? "t" : "b"}]
    if {![info exists drawn($cell)]} {
        set drawn($cell) 1
        load $cell
        set type sky130_fd_pr__${kind}fet_01v8
        set contact [expr {$gate_side > 0 ? "botc" : "topc"}]
        sky130::${type}_draw [dict merge [sky130::${type}_defaults] [dict create w $w l $l guard 0 $contact 0]]
    }
    load trim_cmp
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${origin_y}um

    set contact_x [expr {$l / 2.0 + 0.145}]
    dict set geometry $name [dict create row $row x $x low $low high $high side $side \
        rail $rail gate_y $gate_y gate $gate \
        channel [expr {$gate_side == $side ? $gate_channel : $outer_channel}] \
        l.x [expr {$x - $contact_x}] l.net $left r.x [expr {$x + $contact_x}] r.net $right]
}
load trim_cmp

proc terminal {name end key} {
    dict get $::geometry $name $end.$key
}

# BRIDGES
# Neighbours in a row that share a drain or source net are joined at the
# diffusion, and the first bridge of a net carries its label.
set labelled {vdd vss}
foreach row [dict keys $row_table] {
    set members {}
    dict for {name device} $geometry {
        if {[dict get $device row] eq $row} {lappend members [list $name [dict get $device x]]}
    }
    set members [lsort -real -index 1 $members]
    foreach first [lrange $members 0 end-1] second [lrange $members 1 end] {
        set a [lindex $first 0]
        set b [lindex $second 0]
        set net [terminal $a r net]
        if {$net ne [terminal $b l net]} continue
        set y1 [expr {max([dict get $geometry $a low], [dict get $geometry $b low])}]
        set y2 [expr {min([dict get $geometry $a high], [dict get $geometry $b high])}]
        set x1 [expr {[terminal $a r x] - 0.115}]
        set x2 [expr {[terminal $b l x] + 0.115}]
        rect metal1 $x1 $y1 $x2 $y2
        if {$net ni $labelled} {
            box values [expr {($x1 + $x2) / 2.0}]um [expr {($y1 + $y2) / 2.0}]um [expr {($x1 + $x2) / 2.0}]um [expr {($y1 + $y2) / 2.0}]um
            label $net c metal1
            lappend labelled $net
        }
    }
}

# RAILS
# Supply drains and sources run straight out to their row's rail.
foreach name [dict keys $geometry] {
    foreach end {l r} {
        if {[terminal $name $end net] ni {vdd vss}} continue
        set device [dict get $geometry $name]
        set rail [dict get $device rail]
        vwire [terminal $name $end x] [expr {min([dict get $device low], $rail)}] [expr {max([dict get $device high], $rail)}]
    }
}

# GATES
foreach name [dict keys $geometry] {
    set device [dict get $geometry $name]
    set x [dict get $device x]
    set channel [dict get $device channel]
    set net [dict get $device gate]
    set y [track_y $channel $net]
    vwire $x [dict get $device gate_y] $y
    via1 $x $y
    tap $channel $net $x
}

# DRAIN AND SOURCE WIRES
foreach {net x terminals channels} $verticals {
    set ys {}
    foreach channel $channels {
        set y [track_y $channel $net]
        lappend ys [expr {$y - 0.13}] [expr {$y + 0.13}]
        via1 $x $y
        tap $channel $net $x
    }
    foreach item $terminals {
        lassign [split $item .] name end
        if {[terminal $name $end net] ne $net} {
            error "$item is not on $net"
        }
        set low [dict get $geometry $name low]
        set high [dict get $geometry $name high]
        set contact [terminal $name $end x]
        rect metal1 [expr {min($x, $contact) - 0.115}] $low [expr {max($x, $contact) + 0.115}] $high
        lappend ys $low $high
    }
    vwire $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# STRAPS
foreach {net x channels} $straps {
    dict set strap_x $net $x
    set ys {}
    foreach channel $channels {
        if {$channel eq "top"} {
            lappend ys $height
            continue
        }
        set y [track_y $channel $net]
        lappend ys [expr {$y - 0.165}] [expr {$y + 0.165}]
        via2 $x $y
        tap $channel $net $x
    }
    rect metal3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
}

# TRACKS
# in leaves at the left edge and out at the right edge.
tap g1 in 0.18
tap g1 out [expr {$width - 0.18}]
dict for {key xs} $track_taps {
    lassign $key channel net
    set y [track_y $channel $net]
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.18}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.18}] [expr {$y + 0.13}]
    if {$net ni $labelled && $net ni {en pd rst vbp in out}} {
        box values [lindex $xs 0]um ${y}um [lindex $xs 0]um ${y}um
        label $net c metal2
        lappend labelled $net
    }
}

# WELL AND VDD RAIL
# One n-well holds both pfet rows, with an n-tap rail between them.
rect nwell {*}$well
set rail_x1 [expr {[lindex $well 0] + 0.3}]
set rail_x2 [expr {[lindex $well 2] - 0.3}]
rect nsd $rail_x1 [expr {$vdd_y - 0.205}] $rail_x2 [expr {$vdd_y + 0.205}]
rect nsc [expr {$rail_x1 + 0.08}] [expr {$vdd_y - 0.085}] [expr {$rail_x2 - 0.08}] [expr {$vdd_y + 0.085}]
rect li $rail_x1 [expr {$vdd_y - 0.085}] $rail_x2 [expr {$vdd_y + 0.085}]
rect mcon [expr {$rail_x1 + 0.08}] [expr {$vdd_y - 0.085}] [expr {$rail_x2 - 0.08}] [expr {$vdd_y + 0.085}]
rect metal1 $rail_x1 [expr {$vdd_y - 0.25}] $rail_x2 [expr {$vdd_y + 0.25}]

# SUBSTRATE RING
proc frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

frame psd 0 0 $width $height $ring_width
frame locali 0 0 $width $height $ring_width
frame metal1 0 0 $width $height $ring_width
set inset [expr {($ring_width - 0.17) / 2.0}]
frame psc $inset $inset [expr {$width - $inset}] [expr {$height - $inset}] 0.17
frame viali $inset $inset [expr {$width - $inset}] [expr {$height - $inset}] 0.17

# SUPPLY STRIPS
# Metal2 over the vdd rail and the lower side of the ring, out to both edges
set vss_y [expr {$ring_width / 2.0}]
rect metal2 0 [expr {$vdd_y - 0.25}] $width [expr {$vdd_y + 0.25}]
rect metal2 0 [expr {$vss_y - 0.2}] $width [expr {$vss_y + 0.2}]
for {set x 2.0} {$x < $width - 1.0} {set x [expr {$x + 3.0}]} {
    via1 $x $vdd_y
    via1 $x $vss_y
}

# PORTS
proc port_label {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

set top_y [expr {$height - 0.2}]
port_label vdd metal2 0.2 $vdd_y 1
port_label vss metal2 0.2 $vss_y 2
port_label vbp metal3 [dict get $strap_x vbp] $top_y 3
port_label en metal3 [dict get $strap_x en] $top_y 4
port_label rst metal3 [dict get $strap_x rst] $top_y 5
port_label in metal2 0.2 [track_y g1 in] 6
port_label out metal2 [expr {$width - 0.2}] [track_y g1 out] 7
port_label pd metal3 [dict get $strap_x pd] $top_y 8

gds write trim_cmp
quit -noprompt
