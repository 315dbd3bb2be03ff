# PLACEMENT
# s summing diode, b base, h base half, t th half, 0 to 4 bits, D dummy
set placement {
D D D D D D D D D D D D D
D s 4 3 s s b s 2 s s b D
D s 4 s s s s s 1 4 b b D
D s 3 s 3 s s 2 b b b b D
D b b s 4 b b s s 4 s s D
D b 4 b s 4 s b 3 s b 4 D
D s b b s h 0 t s b b s D
D 4 b s 3 b s 4 s b 4 b D
D s s 4 s s b b 4 s b b D
D b b b b 2 s s 3 s 3 s D
D b b 4 1 s s s s s 4 s D
D b s s 2 s b s s 3 4 s D
D D D D D D D D D D D D D
}

# PITCHES AND TRACKS
set cell_width 28.0
set cell_height 5.0
set tracks {vbs imaster d0 d1 d2 d3 d4 dh vss}
set track_x0 12.0                       ;# first track over the bottom device
set track_pitch 1.2
set bus_pitch 0.9

# drain nets of the two top fingers
array set finger_nets {
    s {vbs vbs}
    b {imaster imaster}
    h {imaster vss}
    t {dh vss}
    0 {d0 d0}
    1 {d1 d1}
    2 {d2 d2}
    3 {d3 d3}
    4 {d4 d4}
}

# PAINT HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc via2 {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc track_x {net} {
    global tracks track_x0 track_pitch
    return [expr {$track_x0 + $track_pitch * [lsearch $tracks $net]}]
}

# DEVICES
# A generator cell with a gate contact on one side only is centred on its
# bounding box, so its gate sits off the origin (0.18 um for the pfets, 0.155 um
# for the nfets). The placements below add that offset back.
proc device {name type parameters} {
    load $name
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $parameters]
}

device dac_bottom sky130_fd_pr__pfet_01v8 {w 3 l 20 guard 0 botc 0}
device dac_top sky130_fd_pr__pfet_01v8 {w 1.5 l 2.5 guard 0 botc 0}
device dac_switch sky130_fd_pr__nfet_01v8 {w 0.42 l 1 guard 0 topc 0}
device dac_inverter_n sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5 guard 0 topc 0}
device dac_inverter_p sky130_fd_pr__pfet_01v8 {w 0.42 l 0.5 guard 0 botc 0}

# UNIT CELL
# Top fingers A and B left of the bottom device, all gates on one rail at the
# top of the cell and vdd on a tapped rail at the bottom. A dummy ties every
# terminal to vdd and leaves a gap to its neighbours' gate rails.
proc unit_cell {kind} {
    global cell_width cell_height finger_nets
    set w $cell_width
    load dac_cell_$kind

    rect nwell 0 0 $w $cell_height
    rect nsd 0 0.145 $w 0.555
    rect nsc 0.5 0.265 [expr {$w - 0.5}] 0.435
    rect li 0.42 0.265 [expr {$w - 0.42}] 0.435
    rect mcon 0.5 0.265 [expr {$w - 0.5}] 0.435
    rect m1 0 0.1 $w 0.6

    place dac_top 1.84 2.78
    place dac_top 5.24 2.78
    place dac_bottom 17.44 2.78

    # inner node, sources of A and B to the bottom drain
    rect m1 3.12 1.2 7.41 1.5
    rect m1 3.12 1.5 3.35 1.85
    rect m1 6.52 1.5 6.75 1.85

    # bottom source to vdd
    rect m1 27.47 0.6 27.7 1.1

    # top gates up to the rail
    rect m1 0.61 3.785 3.07 4.3
    rect m1 4.01 3.785 6.47 4.3

    if {$kind eq "D"} {
        rect m1 0.3 4.3 27.7 4.8
        rect m1 27.2 4.1 27.7 4.3
        rect m1 0.33 1.2 3.12 1.5
        rect m1 0.33 0.6 0.56 1.85
        rect m1 3.73 1.5 3.96 1.85
    } else {
        rect m1 0 4.3 $w 4.8
        lassign $finger_nets($kind) net_a net_b
        set xa [track_x $net_a]
        set xb [track_x $net_b]
        via1 0.445 3.03
        rect m2 0.315 2.88 $xa 3.18
        via2 $xa 3.03
        via1 3.845 2.17
        rect m2 3.715 2.02 $xb 2.32
        via2 $xb 2.17
        via12 [track_x vbs] 4.55
    }
}

foreach kind {s b h t 0 1 2 3 4 D} {
    unit_cell $kind
}

# SWITCH SLICE
# Inverter pair in two columns (nfet over pfet), then the two steering
# switches sharing their d node. The th slice swaps the switches so that its
# on switch is driven by the first inverter, as in the schematic.
set slice_height 5.8

proc slice {x0 y0 pin swapped} {
    set x1 [expr {$x0 + 1.2}]
    set x2 [expr {$x1 + 1.8}]
    set x3 [expr {$x2 + 2.0}]
    set x4 [expr {$x3 + 2.2}]
    set yp [expr {$y0 + 1.6}]
    set yn [expr {$y0 + 4.1}]

    foreach x [list $x1 $x2] {
        place dac_inverter_p $x [expr {$yp + 0.18}]
        place dac_inverter_n $x [expr {$yn - 0.155}]
        # gate bar, drain bar, sources to the rails
        rect m1 [expr {$x - 0.1}] [expr {$y0 + 2.245}] [expr {$x + 0.1}] [expr {$y0 + 3.5}]
        rect m1 [expr {$x - 0.9}] [expr {$y0 + 1.39}] [expr {$x - 0.6}] [expr {$y0 + 4.31}]
        rect m1 [expr {$x - 0.9}] [expr {$y0 + 1.39}] [expr {$x - 0.28}] [expr {$y0 + 1.81}]
        rect m1 [expr {$x - 0.9}] [expr {$y0 + 3.89}] [expr {$x - 0.28}] [expr {$y0 + 4.31}]
        rect m1 [expr {$x + 0.28}] [expr {$y0 + 0.5}] [expr {$x + 0.51}] [expr {$y0 + 1.39}]
        rect m1 [expr {$x + 0.28}] [expr {$y0 + 4.31}] [expr {$x + 0.51}] [expr {$y0 + 5.2}]
    }
    place dac_switch $x3 [expr {$yn - 0.155}]
    place dac_switch $x4 [expr {$yn - 0.155}]

    # inverted phase to the second inverter and the first switch
    via1 [expr {$x1 - 0.75}] [expr {$y0 + 2.63}]
    rect m2 [expr {$x1 - 0.88}] [expr {$y0 + 2.48}] [expr {$x3 + 0.13}] [expr {$y0 + 2.78}]
    via1 $x2 [expr {$y0 + 2.63}]
    via1 $x3 [expr {$y0 + 2.63}]
    rect m1 [expr {$x3 - 0.1}] [expr {$y0 + 2.45}] [expr {$x3 + 0.1}] [expr {$y0 + 3.5}]

    # buffered phase to the second switch
    via1 [expr {$x2 - 0.75}] [expr {$y0 + 3.18}]
    rect m2 [expr {$x2 - 0.88}] [expr {$y0 + 3.03}] [expr {$x4 + 0.13}] [expr {$y0 + 3.33}]
    via1 $x4 [expr {$y0 + 3.18}]
    rect m1 [expr {$x4 - 0.1}] [expr {$y0 + 3.0}] [expr {$x4 + 0.1}] [expr {$y0 + 3.5}]

    # shared d node between the switches
    rect m1 [expr {$x3 + 0.53}] [expr {$y0 + 3.89}] [expr {$x4 - 0.53}] [expr {$y0 + 4.31}]
    set xd [expr {($x3 + $x4) / 2.0}]
    via12 $xd $yn

    # outer switch terminals: vss up to the rail, imaster up a via stack
    if {$swapped} {
        set x_vss [expr {$x4 + 0.645}]
        set x_imaster [expr {$x3 - 0.645}]
    } else {
        set x_vss [expr {$x3 - 0.645}]
        set x_imaster [expr {$x4 + 0.645}]
    }
    rect m1 [expr {$x_vss - 0.115}] [expr {$y0 + 4.31}] [expr {$x_vss + 0.115}] [expr {$y0 + 5.2}]
    via12 $x_imaster $yn

    label_on m1 $pin $x1 [expr {$y0 + 3.0}]
    return [list $xd $x_imaster]
}

proc label_on {layer name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# TOP CELL
load trim_dac
set columns [llength [lindex [split [string trim $placement] "\n"] 0]]
set rows [llength [split [string trim $placement] "\n"]]
set array_width [expr {$columns * $cell_width}]
set array_height [expr {$rows * $cell_height}]

rect nwell -0.5 -0.4 [expr {$array_width + 0.5}] [expr {$array_height + 0.4}]
set row 0
foreach line [split [string trim $placement] "\n"] {
    set y [expr {($rows - 1 - $row) * $cell_height}]
    set column 0
    foreach kind $line {
        set x [expr {$column * $cell_width}]
        place dac_cell_$kind $x $y
        set kinds($row,$column) $kind
        incr column
    }
    incr row
}

# BUSES UNDER THE ARRAY
# One m2 bus a drain group, and vss on the switch row's own rail below them.
set bus_groups [lrange $tracks 0 end-1]
foreach net $bus_groups {
    set index [lsearch $bus_groups $net]
    set bus_y($net) [expr {-1.0 - $bus_pitch * $index}]
    rect m2 0.5 [expr {$bus_y($net) - 0.25}] [expr {$array_width - 0.5}] [expr {$bus_y($net) + 0.25}]
}
set slice_y [expr {$bus_y(dh) - 0.25 - 0.3 - $slice_height}]
set bus_y(vss) [expr {$slice_y + 5.45}]

# DRAIN TRACKS
# A track runs from its bus up to the highest cell of its group in the column.
# The vbs track also takes every gate rail, so it spans the whole core.
for {set column 0} {$column < $columns} {incr column} {
    foreach net $tracks {
        set top ""
        for {set row 0} {$row < $rows} {incr row} {
            set kind $kinds($row,$column)
            if {$kind eq "D"} continue
            set y [expr {($rows - 1 - $row) * $cell_height}]
            lassign $finger_nets($kind) net_a net_b
            if {$net eq "vbs"} {
                set reach [expr {$y + 4.8}]
            } elseif {$net eq $net_a} {
                set reach [expr {$y + 3.3}]
            } elseif {$net eq $net_b} {
                set reach [expr {$y + 2.5}]
            } else {
                continue
            }
            if {$top eq "" || $reach > $top} {set top $reach}
        }
        if {$top eq ""} continue
        set x [expr {$column * $cell_width + [track_x $net]}]
        rect m3 [expr {$x - 0.2}] [expr {$bus_y($net) - 0.2}] [expr {$x + 0.2}] $top
        if {$net eq "vss"} {
            via12 $x $bus_y($net)
        } else {
            via2 $x $bus_y($net)
        }
    }
}

# SWITCH ROW
# Full-width rails: vss over a substrate tap, vdd over an n-tap in the pfet well.
rect nwell -0.5 [expr {$slice_y - 0.3}] [expr {$array_width + 0.5}] [expr {$slice_y + 3.0}]
rect nsd 0 [expr {$slice_y + 0.045}] $array_width [expr {$slice_y + 0.455}]
rect nsc 0.5 [expr {$slice_y + 0.165}] [expr {$array_width - 0.5}] [expr {$slice_y + 0.335}]
rect li 0.42 [expr {$slice_y + 0.165}] [expr {$array_width - 0.42}] [expr {$slice_y + 0.335}]
rect mcon 0.5 [expr {$slice_y + 0.165}] [expr {$array_width - 0.5}] [expr {$slice_y + 0.335}]
rect m1 -2.5 $slice_y [expr {$array_width + 2.5}] [expr {$slice_y + 0.5}]
rect psd 0 [expr {$slice_y + 5.245}] $array_width [expr {$slice_y + 5.655}]
rect psc 0.5 [expr {$slice_y + 5.365}] [expr {$array_width - 0.5}] [expr {$slice_y + 5.535}]
rect li 0.42 [expr {$slice_y + 5.365}] [expr {$array_width - 0.42}] [expr {$slice_y + 5.535}]
rect mcon 0.5 [expr {$slice_y + 5.365}] [expr {$array_width - 0.5}] [expr {$slice_y + 5.535}]
rect m1 0 [expr {$slice_y + 5.2}] $array_width [expr {$slice_y + 5.7}]

set column 1
foreach pin {t0 t1 t2 t3 t4 th} d {d0 d1 d2 d3 d4 dh} {
    set x0 [expr {$column * $cell_width + 0.5}]
    lassign [slice $x0 $slice_y $pin [expr {$pin eq "th"}]] xd x_imaster
    rect m3 [expr {$xd - 0.2}] [expr {$slice_y + 4.1}] [expr {$xd + 0.2}] [expr {$bus_y($d) + 0.2}]
    via2 $xd $bus_y($d)
    rect m3 [expr {$x_imaster - 0.2}] [expr {$slice_y + 4.1}] [expr {$x_imaster + 0.2}] [expr {$bus_y(imaster) + 0.2}]
    via2 $x_imaster $bus_y(imaster)
    incr column
}

# VDD STRAPS
# Every array row and the switch row reach an m2 strap on each side.
set top_y [expr {$rows * $cell_height}]
foreach x [list -1.75 [expr {$array_width + 1.75}]] {
    rect m2 [expr {$x - 0.75}] $slice_y [expr {$x + 0.75}] $top_y
    set rail_ys [list [expr {$slice_y + 0.25}]]
    for {set row 0} {$row < $rows} {incr row} {
        lappend rail_ys [expr {$row * $cell_height + 0.35}]
    }
    foreach y $rail_ys {
        box values [expr {$x - 0.6}]um [expr {$y - 0.13}]um [expr {$x + 0.6}]um [expr {$y + 0.13}]um
        sky130::via1_draw
    }
}
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $cell_height}]
    rect m1 -2.5 [expr {$y + 0.1}] 0 [expr {$y + 0.6}]
    rect m1 $array_width [expr {$y + 0.1}] [expr {$array_width + 2.5}] [expr {$y + 0.6}]
}

# PORTS
label_on m2 vdd -1.75 [expr {$top_y / 2.0}]
label_on m1 vss [expr {$array_width / 2.0}] [expr {$slice_y + 5.45}]
label_on m2 vbs [expr {$array_width - 2.0}] $bus_y(vbs)
label_on m2 imaster [expr {$array_width - 2.0}] $bus_y(imaster)

select top cell
gds write trim_dac
quit -noprompt
