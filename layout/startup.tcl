# FLOOR PLAN (um)
# The leaker, the copy and the long nfets stand in one band, turned so that
# their channels run up. The latch and pd logic sit right of the band, pfets
# along its top and nfets along its bottom. Tracks run in three channels: c
# under the band, m across its middle and d over it.
set band_y 14.8           ;# centre of the band
set logic_p_y 24.6        ;# origin of the logic pfets
set logic_n_y 5.7         ;# origin of the logic nfets
set bottom_tap_y 4.0
set top_tap_y 25.6
set channel_base [dict create c 1.25 m 16.0 d 26.35]
set track 0.5             ;# metal2 track pitch
set wire 0.32             ;# metal1 stripe and metal2 track width
set riser_width 0.4       ;# metal3
set ring_width 0.6
set block_width 41.0
set block_height 28.0

# TRACKS
# channel, index, nets on that track (their spans must not overlap)
set track_table {
    c 0 {vbn vdd pd_b eng eng_b}
    c 1 {rel}
    c 2 {k rel_n}
    c 3 {ks}
    c 4 {kt}
    m 0 {pd pd_b}
    m 1 {k}
    m 2 {eng}
    m 3 {eng_b}
    m 4 {rel}
    d 0 {vbp pd_b eng eng_b rel}
    d 1 {vdd}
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

proc vwire {x y1 y2} {
    set half [expr {$::wire / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc place {cell orientation x y} {
    box values 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent ${x}um ${y}um
}

# A poly contact up to metal1, with its own poly pad
proc gate_contact {x y} {
    square poly $x $y 0.33
    square pc $x $y 0.17
    square locali $x $y 0.37
    square viali $x $y 0.17
    square metal1 $x $y 0.37
}

proc via1 {x y} {
    square via1 $x $y 0.26
}

# The metal2 pad runs along the track, where the wider enclosure goes
proc via2 {x y} {
    square via2 $x $y 0.28
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
}

set track_y [dict create]
foreach {channel index nets} $track_table {
    foreach net $nets {
        dict set track_y $channel,$net [expr {[dict get $channel_base $channel] + $index * $track}]
    }
}

proc track_of {channel net} {
    if {![dict exists $::track_y $channel,$net]} {
        error "no track for $net in channel $channel"
    }
    return [dict get $::track_y $channel,$net]
}

# Every metal1 stripe is kept, so the taps can be contacted where a stripe of
# their own net crosses them.
set stripes {}
set spans [dict create]

proc reach {channel net x} {
    dict lappend ::spans $channel,$net $x
}

# A terminal is a metal1 stripe from its contact to its net's track, or to
# the ring for vss
proc terminal {net x y channel} {
    if {$net eq "vss"} {
        set end [expr {$channel eq "d" ? $::block_height - $::ring_width / 2.0 : $::ring_width / 2.0}]
        vwire $x $y $end
        lappend ::stripes [list vss $x $y $end]
        return
    }
    set ty [track_of $channel $net]
    set end [expr {$ty > $y ? $ty + $::wire / 2.0 : $ty - $::wire / 2.0}]
    vwire $x $y $end
    via1 $x $ty
    reach $channel $net $x
    lappend ::stripes [list $net $x $y $end]
}

# A metal3 riser joins a net's tracks in several channels
proc riser {net x channels} {
    set ys {}
    foreach channel $channels {
        set y [track_of $channel $net]
        via2 $x $y
        reach $channel $net $x
        lappend ys $y
    }
    set half [expr {$::riser_width / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# DEVICES
proc device {name type parameters} {
    load $name
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $parameters]
}

device startup_switch sky130_fd_pr__pfet_01v8 {w 0.5 l 2 guard 0 topc 0 botc 0}
device startup_stack sky130_fd_pr__pfet_01v8 {w 0.5 l 20 guard 0 topc 0 botc 0}
device startup_copy sky130_fd_pr__pfet_01v8 {w 1 l 8 guard 0 topc 0 botc 0}
device startup_sink sky130_fd_pr__nfet_01v8 {w 0.5 l 20 guard 0 topc 0 botc 0}
device startup_threshold sky130_fd_pr__nfet_01v8 {w 0.5 l 12 guard 0 topc 0 botc 0}
device startup_hold sky130_fd_pr__nfet_01v8 {w 0.5 l 8 guard 0 topc 0 botc 0}
device startup_logic_p sky130_fd_pr__pfet_01v8 {w 0.5 l 1 guard 0 topc 0}
device startup_logic_n sky130_fd_pr__nfet_01v8 {w 0.5 l 1 guard 0 botc 0}
device startup_steer sky130_fd_pr__nfet_01v8 {w 2 l 0.5 guard 0 botc 0}

load startup_cap
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [dict create w 5 l 5]]

load startup
box values 0 0 0 0

# BAND
# name, cell, x, centre y, width, length. The generator centres these cells,
# so a contact sits l/2 + 0.145 above and below the centre.
set band {
    xml  startup_switch    3.0  5.8  0.5 2
    xm1  startup_stack     4.2  14.8 0.5 20
    xm2  startup_stack     5.2  14.8 0.5 20
    xm3  startup_stack     6.2  14.8 0.5 20
    xm4  startup_stack     7.2  14.8 0.5 20
    xm5  startup_stack     8.2  14.8 0.5 20
    xm6  startup_stack     9.2  14.8 0.5 20
    xm7  startup_stack     10.2 14.8 0.5 20
    xm8  startup_stack     11.2 14.8 0.5 20
    xmca startup_copy      13.0 19.3 1   8
    xmcb startup_copy      13.0 10.3 1   8
    xmsh startup_hold      15.6 14.8 0.5 8
    xmsa startup_sink      17.1 14.8 0.5 20
    xmsb startup_sink      18.1 14.8 0.5 20
    xmnt startup_threshold 19.6 10.8 0.5 12
}

foreach {name cell x y w l} $band {
    place $cell 90 $x $y
    dict set devices $name [dict create x $x y $y w $w l $l]
}

proc dev {name key} {
    dict get $::devices $name $key
}

proc top {name} {
    expr {[dev $name y] + [dev $name l] / 2.0 + 0.145}
}

proc bottom {name} {
    expr {[dev $name y] - [dev $name l] / 2.0 - 0.145}
}

# A poly stub from the side of a band device out to a gate contact, with
# the contact 0.45 um clear of the diffusion
proc gate_stub {name side y} {
    set x [dev $name x]
    set w [dev $name w]
    set poly_edge [expr {$x + $side * ($w / 2.0 + 0.13)}]
    set contact_x [expr {$x + $side * ($w / 2.0 + 0.45)}]
    rect poly [expr {min($poly_edge, $contact_x)}] [expr {$y - 0.165}] [expr {max($poly_edge, $contact_x)}] [expr {$y + 0.165}]
    gate_contact $contact_x $y
    return $contact_x
}

# A metal1 bar between two contacts at one height
proc bar {name1 name2 y} {
    rect metal1 [expr {[dev $name1 x] - 0.25}] [expr {$y - 0.115}] [expr {[dev $name2 x] + 0.25}] [expr {$y + 0.115}]
}

# LEAKER
# Eight stacked pfets joined in a serpentine, ls at the bottom of xm1 and
# vbn at the bottom of xm8. Their gates are one poly body on vss.
set stack {xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm8}
for {set index 0} {$index < 7} {incr index} {
    set left [lindex $stack $index]
    set right [lindex $stack [expr {$index + 1}]]
    rect poly [expr {[dev $left x] + 0.38}] [expr {$band_y - 10.0}] [expr {[dev $right x] - 0.38}] [expr {$band_y + 10.0}]
    bar $left $right [expr {$index % 2 ? [bottom $left] : [top $left]}]
}
bar xml xm1 [bottom xm1]
terminal vbn [dev xm8 x] [bottom xm8] c
set x [gate_stub xm8 1 [expr {$band_y - 9.6}]]
terminal vss $x [expr {$band_y - 9.6}] c

terminal vdd [dev xml x] [top xml] d
set x [gate_stub xml -1 [expr {[top xml] - 0.55}]]
terminal rel $x [expr {[top xml] - 0.55}] c

# COPY
# xmca over xmcb in one column, c1 between them. Both gate stubs share one
# stripe up to vbp.
rect metal1 [expr {[dev xmca x] - 0.5}] [expr {[top xmcb] - 0.115}] [expr {[dev xmca x] + 0.5}] [expr {[bottom xmca] + 0.115}]
terminal vdd [dev xmca x] [top xmca] d
terminal k [dev xmcb x] [bottom xmcb] c
set x [gate_stub xmca 1 [expr {[top xmca] - 0.55}]]
gate_stub xmcb 1 [expr {[top xmcb] - 0.55}]
terminal vbp $x [expr {[top xmcb] - 0.55}] d

# RE-ARM SINK AND HOLD
# h runs on one bar from the hold's drain to the sink's gate stub. The two
# sink devices share one poly body.
rect poly [expr {[dev xmsa x] + 0.38}] [expr {$band_y - 10.0}] [expr {[dev xmsb x] - 0.38}] [expr {$band_y + 10.0}]
bar xmsa xmsb [top xmsa]
terminal ks [dev xmsa x] [bottom xmsa] c
terminal vss [dev xmsb x] [bottom xmsb] c
set x [gate_stub xmsa -1 [top xmsh]]
rect metal1 [expr {[dev xmsh x] - 0.25}] [expr {[top xmsh] - 0.115}] $x [expr {[top xmsh] + 0.115}]
terminal vbn [dev xmsh x] [bottom xmsh] c
set x [gate_stub xmsh -1 [expr {[bottom xmsh] + 0.55}]]
terminal k $x [expr {[bottom xmsh] + 0.55}] c

# THRESHOLD
terminal vss [dev xmnt x] [top xmnt] d
terminal kt [dev xmnt x] [bottom xmnt] c
set x [gate_stub xmnt 1 [expr {[bottom xmnt] + 0.55}]]
terminal vbn $x [expr {[bottom xmnt] + 0.55}] c

# LOGIC
# name, kind, x, left and right contact nets, gate net. A pfet and an nfet
# at one x share a gate stripe through the m channel.
set logic {
    xmss  steer 22.4 ks   k     rel
    xmnts n     24.4 k    kt    eng
    xmntd n     26.4 kt   vdd   eng_b
    xmpdk n     28.4 k    vss   pd
    xmpdb n     30.4 vss  pd_b  pd
    xmib  n     32.4 vss  eng   k
    xmid  n     34.4 vss  eng_b eng
    xmrd  n     36.4 vss  rel_n pd_b
    xmrb  n     38.4 rel  rel_n eng
    xmpda p     30.4 vdd  pd_b  pd
    xmia  p     32.4 vdd  eng   k
    xmic  p     34.4 vdd  eng_b eng
    xmrc  p     36.4 vdd  rel   pd_b
    xmra  p     38.4 rel  vdd   eng
}

# kind, cell, row origin, channel of the contacts, then the contacts' x
# offset and the contact and gate heights, all from the cell origin
set logic_kinds [list \
    p startup_logic_p $logic_p_y d {0.645 0.18 -0.39} \
    n startup_logic_n $logic_n_y c {0.645 -0.155 0.37} \
    steer startup_steer $logic_n_y c {0.395 -0.155 1.12}]
foreach {kind cell row_y channel offsets} $logic_kinds {
    dict set logic_geometry $kind [list $cell $row_y $channel {*}$offsets]
}

set gate_rows [dict create]
foreach {name kind x left right gate} $logic {
    lassign [dict get $logic_geometry $kind] cell row_y channel offset contact gate_offset
    place $cell {} $x $row_y
    set contact_y [expr {$row_y + $contact}]
    terminal $left [expr {$x - $offset}] $contact_y $channel
    terminal $right [expr {$x + $offset}] $contact_y $channel
    dict lappend gate_rows $x [list $gate [expr {$row_y + $gate_offset}]]
}

dict for {x gates} $gate_rows {
    set ys [lmap gate $gates {lindex $gate 1}]
    set nets [lsort -unique [lmap gate $gates {lindex $gate 0}]]
    if {[llength $nets] != 1} {
        error "gates at x = $x have nets $nets"
    }
    set net [lindex $nets 0]
    set ty [track_of m $net]
    set low [tcl::mathfunc::min $ty {*}$ys]
    set high [tcl::mathfunc::max $ty {*}$ys]
    vwire $x [expr {$low == $ty ? $ty - $wire / 2.0 : $low}] [expr {$high == $ty ? $ty + $wire / 2.0 : $high}]
    via1 $x $ty
    reach m $net $x
}

# RISERS
# The k riser keeps 1.34 um from the MIM (capm.11), so it stands right of
# the steering switch rather than beside the capacitor.
set k_riser_x 23.0
riser k $k_riser_x {c m}
riser vdd 27.045 {c d}
riser pd_b 31.045 {c m d}
riser eng 33.045 {c m d}
riser eng_b 35.045 {c m d}
riser rel 37.4 {c m d}

# HOLD CAPACITOR
# The MIM sits over the long nfets, flipped so that its top plate (k) faces
# the k riser. Its bottom plate goes down to the ring on a metal3 strap.
set cap_x 18.0
set cap_y 8.3
place startup_cap h $cap_x $cap_y
rect metal4 [expr {$cap_x + 2.9}] [expr {$cap_y - 0.16}] [expr {$k_riser_x + 0.2}] [expr {$cap_y + 0.16}]
box values [expr {$k_riser_x - 0.16}]um [expr {$cap_y - 0.16}]um [expr {$k_riser_x + 0.16}]um [expr {$cap_y + 0.16}]um
sky130::via3_draw

set strap_x 15.25
rect metal3 [expr {$strap_x - 0.25}] 0.1 [expr {$strap_x + 0.25}] [expr {$cap_y - 2.5}]
rect metal2 [expr {$strap_x - 0.25}] 0.1 [expr {$strap_x + 0.25}] 0.5
via1 $strap_x 0.3
via2 $strap_x 0.3

# PORTS RUN TO THE LEFT EDGE
foreach {channel net} {c vbn m pd d vbp d vdd} {
    reach $channel $net 0.16
}

# TRACKS
set segments [dict create]
dict for {key xs} $spans {
    lassign [split $key ,] channel net
    set y [track_of $channel $net]
    set x1 [expr {max(0, [tcl::mathfunc::min {*}$xs] - 0.2)}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    rect metal2 $x1 [expr {$y - $wire / 2.0}] $x2 [expr {$y + $wire / 2.0}]
    dict lappend segments $y [list $x1 $x2 $net]
}
dict for {y list} $segments {
    set list [lsort -real -index 0 $list]
    foreach first [lrange $list 0 end-1] second [lrange $list 1 end] {
        if {[lindex $second 0] - [lindex $first 1] < 0.14} {
            error "tracks [lindex $first 2] and [lindex $second 2] meet at y = $y"
        }
    }
}

# WELLS AND TAPS
# Taps carry locali only, so stripes cross them. A stripe of the tap's own
# net gets a contact where it crosses.
rect nwell 1.1 3.6 14.7 26.0
rect nwell 28.7 23.8 39.9 26.0

# the two band taps in the leaker's well, joined by their own stripe
vwire 1.7 [expr {$bottom_tap_y - 0.2}] [expr {$top_tap_y + 0.2}]
lappend stripes [list vdd 1.7 [expr {$bottom_tap_y - 0.2}] [expr {$top_tap_y + 0.2}]]

set taps [list \
    [list n vdd 1.3 14.3 $bottom_tap_y] \
    [list n vdd 1.3 14.3 $top_tap_y] \
    [list p vss 15.1 40.0 $bottom_tap_y] \
    [list p vss 15.1 28.3 $top_tap_y] \
    [list n vdd 29.0 39.6 $top_tap_y]]

foreach tap $taps {
    lassign $tap type net x1 x2 y
    rect ${type}sd $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect ${type}sc [expr {$x1 + 0.25}] [expr {$y - 0.085}] [expr {$x2 - 0.25}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.17}] [expr {$y - 0.085}] [expr {$x2 - 0.17}] [expr {$y + 0.085}]
    foreach stripe $stripes {
        lassign $stripe stripe_net x y1 y2
        if {$stripe_net eq $net && $x > $x1 + 0.3 && $x < $x2 - 0.3 && min($y1, $y2) < $y && max($y1, $y2) > $y} {
            square viali $x $y 0.17
        }
    }
}

# SUBSTRATE RING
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

# vss reaches metal2 on the left side of the ring
set vss_y 8.0
rect metal2 0 [expr {$vss_y - 0.2}] $ring_width [expr {$vss_y + 0.2}]
via1 [expr {$ring_width / 2.0}] $vss_y

# NET LABELS
proc net_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

net_label ls metal1 [expr {([dev xml x] + [dev xm1 x]) / 2.0}] [bottom xm1]
net_label c1 metal1 [dev xmca x] [expr {([top xmcb] + [bottom xmca]) / 2.0}]
net_label ks2 metal1 [expr {([dev xmsa x] + [dev xmsb x]) / 2.0}] [top xmsa]
net_label h metal1 [expr {[dev xmsh x] + 0.4}] [top xmsh]
foreach {channel net} {c k c kt c ks m eng m eng_b m pd_b m rel c rel_n} {
    set xs [dict get $spans $channel,$net]
    net_label $net metal2 [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}] [track_of $channel $net]
}

# PORTS
proc port_label {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

port_label vdd metal2 0.16 [track_of d vdd] 1
port_label vss metal2 0.16 $vss_y 2
port_label vbp metal2 0.16 [track_of d vbp] 3
port_label vbn metal2 0.16 [track_of c vbn] 4
port_label pd metal2 0.16 [track_of m pd] 5

gds write startup
quit -noprompt
