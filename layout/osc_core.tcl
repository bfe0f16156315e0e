# Oscillator core layout

# capacitor array, counts shared with the array netlist
source [file join [file dirname [file normalize [info script]]] .. cells osc_counts.tcl]
set drawn_trims {}
foreach {name fraction} $trims {
    if {$fraction > 0} { lappend drawn_trims $name $fraction }
}
set trims $drawn_trims
set ring_depth 1.2
set array_cols 15
set deal_order {C4 C3 CL C1 C2}
set band {C3 C4 CL}
set mim_limit_ff 3000.0
set plate_contact 0.5

# transmission gates: nfet and pfet as model, finger width, length, fingers
set gate_sizes {
    tg {n {nlvt 8 0.15 1} p {plvt 10 0.35 2}}
    tgs {n {nlvt 4 0.15 1} p {plvt 10 0.35 1}}
    tgd {n {nlvt 2 0.15 1} p {plvt 5 0.35 1}}
}

# gates in drawing order: name, size, a, b, on, onb. A dummy has both
# terminals on its node. The gates of each pair below share the pfet
# diffusion on their plate, so the first ends on the plate (b) and the
# second starts on it (a).
set plate_pairs {S3 S1 S5 S7}
set gates {
    R1 tg vcm n1 rst rstb
    D3 tgd n1 n1 p2eb p2e
    S2a tg vcm c4b p1e p1eb
    S2b tg vcm c4b p1e p1eb
    S4a tg c4b v01 p2 p2b
    S4b tg c4b v01 p2 p2b
    S3 tgs n1 c4t p2e p2eb
    S1 tgs c4t v02 p1 p1b
    S5 tgs vcm c3t p1e p1eb
    S7 tgs c3t n2 p2e p2eb
    S6a tg v01 c3b p1 p1b
    S6b tg v01 c3b p1 p1b
    S8a tg c3b v02 p2 p2b
    S8b tg c3b v02 p2 p2b
    D7 tgd n2 n2 p2eb p2e
    R2 tg pre n2 rst rstb
    R6 tg vcm c4b rst rstb
    R4 tg vcm c3b rst rstb
    R7 tg vref tapt rst rstb
}

# precharge tap: ends, width, total length, segments
set tap_resistors {
    Rt tapt pre 0.35 18 2
    Rb pre vbias 0.35 32 4
}

# buffer1: name model total_w l fingers d g s b
set buffer1 {
    XA1 nlvt 10 0.5 2 c1 inn taila vss
    XA2 nlvt 10 0.5 2 c2 inp taila vss
    XA3 nlvt 10 0.5 2 c2 vlo taila vss
    XB1 nlvt 10 0.5 2 c1 inn tailb vss
    XB2 nlvt 10 0.5 2 c2 vhi tailb vss
    XTA nfet 8 1 2 taila ntaila vss vss
    XTB nfet 8 1 2 tailb ntailb vss vss
    XF1 nlvt 4 0.5 1 vdd inp sinp vss
    XF2 nlvt 3 0.5 1 vdd vhi shi vss
    XF3 nfet 2 1 1 sinp nb vss vss
    XF4 nfet 2 1 1 shi nb vss vss
    XS1 plvt 16 0.5 2 ntaila sinp steer vdd
    XS2 plvt 16 0.5 2 ntailb shi steer vdd
    XS3 pfet 2 1 1 steer ib vdd vdd
    XS4 nfet 2 1 1 ntaila ntaila vss vss
    XS5 nfet 2 1 1 ntailb ntailb vss vss
    XL1 plvt 6 0.5 1 c1 c1 vdd vdd
    XL2 plvt 6 0.5 1 c2 c1 vdd vdd
    XO1 plvt 36 0.5 4 out c2 vdd vdd
    XO2 nfet 24 1 3 out nb vss vss
    XG0 pfet 2 1 1 ib ib vdd vdd
    XG1 pfet 2 1 1 nb ib vdd vdd
    XG2 nfet 2 1 1 nb nb vss vss
}
set buffer1_passives {
    XRz res 0.69 6.5 1 c2 zc
    XCc cap 14 14 1 zc out
}
set buffer1_ports {inp n1 inn v01 out o1 vhi vhi vlo vlo ib ib1 vdd vdd vss vss}

# buffer2: name model total_w l fingers d g s b
set buffer2 {
    XMPB plvt 8 1 1 ib ib vdd vdd
    XMPT plvt 40 1 5 tailp ib vdd vdd
    XMPS1 plvt 36 1 4 topl ib vdd vdd
    XMPS2 plvt 36 1 4 topr ib vdd vdd
    XMPO plvt 208 1 26 out ib vdd vdd
    XMPR1 plvt 4 1 1 vsteer ib vdd vdd
    XMPR2 plvt 2 1 1 vcasn ib vdd vdd
    XMNB nlvt 10 0.25 1 vgsn vgsn vss vss
    XMNCN nfet 0.75 2 1 vcasn vcasn vss vss
    XMNCP nlvt 5 0.25 1 vcasp vgsn vss vss
    XMPCP plvt 1 2 1 vcasp vcasp vdd vdd
    XMP1 plvt 20 0.35 2 botl inn srcp1 tailp
    XMP2 plvt 20 0.35 2 botr inp srcp2 tailp
    XMPW plvt 80 0.35 8 steer vsteer tailp tailp
    XMNW nfet 40 0.5 4 steer steer vss vss
    XMNT nfet 40 0.5 4 tailn steer vss vss
    XMN1 nlvt 20 0.25 2 topl inn srcn1 vss
    XMN2 nlvt 20 0.25 2 topr inp srcn2 vss
    XMPC1 plvt 24 0.5 2 mirror vcasp topl vdd
    XMPC2 plvt 24 0.5 2 first vcasp topr vdd
    XMNC1 nlvt 24 0.35 2 mirror vcasn botl vss
    XMNC2 nlvt 24 0.35 2 first vcasn botr vss
    XMNS1 nfet 40 1 4 botl mirror vss vss
    XMNS2 nfet 40 1 4 botr mirror vss vss
    XMNO nlvt 80 0.25 16 out first vss vss
}
set buffer2_passives {
    XRSW res 0.35 40 4 vsteer vgsn
    XRP1 res 0.35 1 1 srcp1 tailp
    XRP2 res 0.35 1 1 srcp2 tailp
    XRN1 res 0.35 1 1 srcn1 tailn
    XRN2 res 0.35 1 1 srcn2 tailn
    XRZ res 0.35 3 1 first zero
    XCB cap 22 22 1 ib vdd
    XCC cap 12.75 12.75 1 zero out
}
set buffer2_ports {inp n2 inn v02 out o2 ib ib2 vdd vdd vss vss}

# rows from the array upwards, one finger taken per name; input pairs in ABBA order
set rows {
    buffer1_n {
        XA1 XA2 XA3 XA3 XA2 XA1 XB1 XB2 XB2 XB1 XRz XO2 XO2 XO2
        XTA XTB XTB XTA XF1 XF2 XF3 XF4 XS4 XS5 XG2 Rt Rt Rb Rb Rb Rb
    }
    buffer1_p {
        XL1 XL2 XO1 XO1 XO1 XO1 XCc XS1 XS2 XS2 XS1 XS3 XG0 XG1
    }
    buffer2_n {
        XRP1 XRP2 XMN1 XMN2 XMN2 XMN1 XMNC1 XMNC2 XMNC2 XMNC1
        XMNS1 XMNS2 XMNS2 XMNS1 XMNS1 XMNS2 XMNS2 XMNS1 XRN1 XRN2
        XMNT XMNW XMNT XMNW XMNT XMNW XMNT XMNW XRZ XCC XMNO*16 XMNB XMNCN XMNCP XRSW*4
    }
    buffer2_p {
        XMP1 XMP2 XMP2 XMP1 XMPC1 XMPC2 XMPC2 XMPC1 XMPS1 XMPS2 XMPS2 XMPS1
        XMPS1 XMPS2 XMPS2 XMPS1 XMPW*8 XMPT*5 XMPB XMPR1 XMPR2 XMPCP
    }
    buffer2_out {
        XMPO*26 XCB
    }
}

# rows drawn upside down, so that their drains face the next row up
set flipped_rows {buffer1_n buffer2_n}

# drawing rules in um
set strap_m1 0.23
set track_pitch 0.6
set link_pitch 0.9

# links of the two integrating nodes keep further from other links
set quiet_links {n1 n2}
set quiet_pitch 2.0
set gap_same 0.6
set gap_other 1.6
set taps_every 5

set models {
    nlvt sky130_fd_pr__nfet_01v8_lvt
    nfet sky130_fd_pr__nfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
    pfet sky130_fd_pr__pfet_01v8
}
set ports {p1 p1b p2 p2b rst rstb vcm vbias vref vhi vlo ib1 ib2 o1 v01 o2 v02 vdd vss p1e p1eb p2e p2eb}

# Paint helpers, all in um on the 5 nm grid

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return "[format %.3f [on_grid $value]]um"
}

proc draw_rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc draw_square {layer x y side} {
    set half [expr {$side / 2.0}]
    draw_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw one via with its landing pads
proc draw_via {cut x y} {
    switch $cut {
        via1 { draw_square m1 $x $y 0.34; draw_square m2 $x $y 0.34; draw_square via1 $x $y 0.26 }
        via2 { draw_square m2 $x $y 0.38; draw_square m3 $x $y 0.5; draw_square via2 $x $y 0.28 }
        via3 { draw_square m3 $x $y 0.5; draw_square m4 $x $y 0.42; draw_square via3 $x $y 0.32 }
        via4 { draw_square m4 $x $y 1.4; draw_square m5 $x $y 1.8; draw_square via4 $x $y 1.18 }
    }
}

proc draw_wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        draw_rect $layer [expr {$x1 - $half}] $y1 [expr {$x2 + $half}] $y2
    } else {
        draw_rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y2 + $half}]
    }
}

proc fail {message} {
    puts stderr "osc_core: error: $message"
    exit 1
}

# Read a generated cell's rectangles per layer, in um
proc cell_shapes {def} {
    writeall force $def
    set channel [open $def.mag]
    set shapes [dict create]
    set section ""
    set unit 0.01
    while {[gets $channel line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        }
        if {[regexp {^<< (\S+) >>} $line -> section]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $section [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set shapes fixed [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    close $channel
    return $shapes
}

proc bounds {rects} {
    set first [lindex $rects 0]
    lassign $first x1 y1 x2 y2
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Generate a device once and keep its outline and terminals
set device_cache [dict create]
proc generate_device {gencell parameters} {
    global device_cache
    set key "$gencell $parameters"
    if {[dict exists $device_cache $key]} { return [dict get $device_cache $key] }
    box 5000um 5000um 5000um 5000um
    magic::gencell sky130::$gencell generated {*}$parameters
    select cell generated
    set def [instance list celldef]
    delete
    set shapes [cell_shapes $def]
    set every {}
    dict for {layer rects} $shapes {
        if {$layer ni {checkpaint fixed properties}} { set every [concat $every $rects] }
    }
    set outline [bounds $every]
    set origin [expr {[dict exists $shapes fixed] ? [dict get $shapes fixed] : $outline}]
    set info [dict create def $def outline $outline origin [lrange $origin 0 1] fixed $origin shapes $shapes]
    dict set device_cache $key $info
    return $info
}

# Place a generated cell with its outline's lower-left corner at x, y
set instance_count 0
proc place_cell {info x y {flip 0}} {
    global instance_count
    lassign [dict get $info outline] ox1 oy1 ox2 oy2
    lassign [dict get $info origin] gx gy
    set dx [expr {$x - $ox1}]
    set dy [expr {$y - $oy1}]
    box [um [expr {$gx + $dx}]] [um [expr {$gy + $dy}]] [um [expr {$gx + $dx}]] [um [expr {$gy + $dy}]]
    getcell [dict get $info def]
    identify [format "dev%03d" [incr instance_count]]

    # Magic flips about the cell's fixed box; shift so that the outline
    # lands where it was
    if {$flip} {
        upsidedown
        lassign [dict get $info fixed] fx1 fy1 fx2 fy2
        set shift [on_grid [expr {($oy1 + $oy2) - ($fy1 + $fy2)}]]
        if {$shift > 0} { move n [um $shift] }
        if {$shift < 0} { move s [um [expr {-$shift}]] }
    }
    return [list $dx $dy]
}

# Capacitance of one drawn MIM in fF
proc mim_ff {w l} {
    set defaults [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    return [expr {[dict get $defaults carea] * $w * $l + [dict get $defaults cperi] * 2 * ($w + $l)}]
}

# MIM unit: plate, cap, contact and top metal
set mim_drawn_ff 0.0
proc mim_unit {x y w l {contact 0}} {
    global mim_drawn_ff
    draw_rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + $w + 0.2}] [expr {$y + $l + 0.2}]
    draw_rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    if {$contact > 0} {
        set cx [expr {$x + $w / 2.0}]
        set cy [on_grid [expr {$y + $l / 2.0}]]
        set half [expr {$contact / 2.0}]
        draw_rect mimcc [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
        draw_rect m4 [expr {$cx - $half - 0.005}] [expr {$cy - $half - 0.005}] [expr {$cx + $half + 0.005}] [expr {$cy + $half + 0.005}]
    } else {
        draw_rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
        draw_rect m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $w - 0.195}] [expr {$y + $l - 0.195}]
    }
    set mim_drawn_ff [expr {$mim_drawn_ff + [mim_ff $w $l]}]
}

# Common-centroid placement of the units in point-symmetric pairs. The band
# names (C3, C4 and the loss) take the middle and the columns about it. Odd
# units and trims pair up after the first name of their group, so that a
# single unit lands beside units of its own plate and node 1 and node 2 keep
# out of the band.
proc assign_sites {rows cols counts trims order band} {
    global spare_pairs
    set centre [list [expr {($rows - 1) / 2.0}] [expr {($cols - 1) / 2.0}]]
    set pairs {}
    set middle {}
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $cols} {incr j} {
            set mi [expr {$rows - 1 - $i}]
            set mj [expr {$cols - 1 - $j}]
            if {$i == $mi && $j == $mj} {
                set middle [list $i $j]
            } elseif {$i * $cols + $j < $mi * $cols + $mj} {
                set distance [expr {hypot($i - [lindex $centre 0], $j - [lindex $centre 1])}]
                lappend pairs [list $distance [list $i $j] [list $mi $mj]]
            }
        }
    }
    set pairs [lsort -real -index 0 $pairs]

    # Sort the odd units and trims
    set inner_singles {}
    set outer_singles {}
    set units 0
    foreach {name count} $counts {
        if {$count % 2} {
            if {$name in $band} { lappend inner_singles $name } else { lappend outer_singles $name }
        }
        incr units $count
    }
    foreach {name fraction} $trims {
        if {$name in $band} { lappend inner_singles "$name trim" } else { lappend outer_singles "$name trim" }
        incr units
    }
    set spare [expr {$rows * $cols - $units}]
    if {$spare < 0} { return "" }

    # Centre site to a band single, else a dummy
    set sites [dict create]
    if {$middle ne ""} {
        if {[llength $inner_singles] % 2} {
            dict set sites $middle [lindex $inner_singles 0]
            set inner_singles [lrange $inner_singles 1 end]
        } else {
            dict set sites $middle dummy
            incr spare -1
        }
    }
    if {[llength $inner_singles] % 2} {
        lappend inner_singles dummy
        incr spare -1
    }
    if {[llength $outer_singles] % 2} {
        lappend outer_singles dummy
        incr spare -1
    }
    if {$spare < 0 || $spare % 2} { return "" }

    # Spare pairs take the outermost sites
    set spare_pairs {}
    for {set k 0} {$k < $spare / 2} {incr k} {
        set pair [lindex $pairs end]
        set pairs [lrange $pairs 0 end-1]
        dict set sites [lindex $pair 1] dummy
        dict set sites [lindex $pair 2] dummy
        lappend spare_pairs [lrange $pair 1 2]
    }

    # Deal the remaining pairs from the centre column outwards and within a
    # column from the middle row outwards, so that each column holds few
    # plates and the band's plates form compact blocks
    set pairs [lsort -command [list apply {{centre a b} {
        set ka [expr {abs([lindex $a 1 1] - [lindex $centre 1]) * 1000 + abs([lindex $a 1 0] - [lindex $centre 0]) * 10 + [lindex $a 1 0]}]
        set kb [expr {abs([lindex $b 1 1] - [lindex $centre 1]) * 1000 + abs([lindex $b 1 0] - [lindex $centre 0]) * 10 + [lindex $b 1 0]}]
        expr {$ka < $kb ? -1 : ($ka > $kb ? 1 : 0)}
    }} $centre] $pairs]
    set queue {}
    set outer 0
    set inner 0
    foreach name $order {
        for {set k 0} {$k < [dict get $counts $name] / 2} {incr k} { lappend queue [list $name $name] }
        if {$name in $band && [incr inner] == 1} {
            foreach {first second} $inner_singles { lappend queue [list $first $second] }
        }
        if {$name ni $band && [incr outer] == 1} {
            foreach {first second} $outer_singles { lappend queue [list $first $second] }
        }
    }
    foreach pair $pairs names $queue {
        dict set sites [lindex $pair 1] [lindex $names 0]
        dict set sites [lindex $pair 2] [lindex $names 1]
    }
    return $sites
}

# Track bookkeeping: channels hold one metal2 track per net
set channels {}
proc channel_add {name y0 nets} {
    global channels track_pitch
    set tracks [dict create]
    set k 0
    foreach net $nets {
        dict set tracks $net [expr {$y0 + 0.5 + $k * $track_pitch}]
        incr k
    }
    set height [expr {[llength $nets] ? 0.4 + [llength $nets] * $track_pitch : 0.0}]
    dict set channels $name [dict create y0 $y0 top [expr {$y0 + $height}] tracks $tracks pins {}]
    return [expr {$y0 + $height}]
}

proc track_y {channel net} {
    global channels
    return [dict get $channels $channel tracks $net]
}

# A pin is a strap from a terminal at x, y to the net's track
proc add_pin {channel net kind x y} {
    global channels
    set pins [dict get $channels $channel pins]
    lappend pins [list $net $kind $x $y]
    dict set channels $channel pins $pins
}

proc draw_pin {channel net kind x y} {
    global strap_m1
    set ty [track_y $channel $net]
    switch $kind {
        m1 { draw_wire m1 $x $y $x $ty $strap_m1; draw_via via1 $x $ty }
        m3 { draw_wire m3 $x $y $x $ty 0.5; draw_via via2 $x $ty }
        m4 { draw_wire m4 $x $y $x $ty 0.42; draw_via via3 $x $ty; draw_via via2 $x $ty }
        plate { draw_wire m4 $x $y $x $ty 0.6; draw_via via3 $x $ty; draw_via via2 $x $ty }
        top { draw_wire m5 $x $y $x $ty 1.8; draw_via via4 $x $ty; draw_via via3 $x $ty; draw_via via2 $x $ty }
    }
}

# ---------------------------------------------------------------------------
puts "osc_core: drawing"
load osc_core
drc off
box 0 0 0 0

# Array size from the unit counts
set units 0
foreach {name count} $counts { incr units $count }
incr units [expr {[llength $trims] / 2}]
set cols $array_cols
set rows_inner [expr {int(ceil(double($units) / $cols))}]
set order $deal_order
foreach {name count} $counts { if {$name ni $order} { lappend order $name } }

# Add a row where the singles do not pair up on the sites left
set sites [assign_sites $rows_inner $cols $counts $trims $order $band]
if {$sites eq ""} {
    incr rows_inner
    set sites [assign_sites $rows_inner $cols $counts $trims $order $band]
}
if {$sites eq ""} { fail "no placement of the units on $rows_inner x $cols sites" }
puts "osc_core: array of $rows_inner x $cols units inside a ring of dummies"

# Top-plate lines run in the gaps between columns, gap g between columns g
# and g + 1. Columns of one top net pair up on a shared gap from the centre
# outwards, so that no gap carries two top nets along the array's height.
# The centre column splits between the gaps beside it and the right half's
# columns mirror the left's.
proc plan_gaps {} {
    global cols rows_inner sites plates
    set centre [expr {($cols + 1) / 2}]
    for {set j 1} {$j <= $cols} {incr j} {
        set tally [dict create]
        for {set i 1} {$i <= $rows_inner} {incr i} {
            set name [lindex [dict get $sites [list [expr {$i - 1}] [expr {$j - 1}]]] 0]
            if {$name ne "dummy"} { dict incr tally [lindex [dict get $plates $name] 0] }
        }
        set best ""
        dict for {net n} $tally { if {$best eq "" || $n > [dict get $tally $best]} { set best $net } }
        set major($j) $best
    }

    # column gaps, left half from the centre outwards
    set column_gap($centre) {}
    set taken [dict create [expr {$centre - 1}] 1 $centre 1]
    set j [expr {$centre - 1}]
    if {$major($j) eq $major($centre)} {
        set column_gap($j) $j
        incr j -1
    }
    while {$j >= 1} {
        if {$j > 1 && $major([expr {$j - 1}]) eq $major($j) && ![dict exists $taken [expr {$j - 1}]]} {
            set column_gap($j) [expr {$j - 1}]
            set column_gap([expr {$j - 1}]) [expr {$j - 1}]
            dict set taken [expr {$j - 1}] 1
            incr j -2
            continue
        }
        set column_gap($j) [expr {[dict exists $taken $j] ? $j - 1 : $j}]
        dict set taken $column_gap($j) 1
        incr j -1
    }

    # right half mirrored through the centre
    for {set j [expr {$centre + 1}]} {$j <= $cols} {incr j} {
        set column_gap($j) [expr {$cols - $column_gap([expr {$cols + 1 - $j}])}]
    }

    # A column left alone beside a column of its net is strapped to it row
    # by row and needs no line of its own
    for {set j 1} {$j <= $cols} {incr j} {
        if {$j == $centre} { continue }
        set shared 0
        foreach k [list [expr {$j - 1}] [expr {$j + 1}]] {
            if {$k >= 1 && $k <= $cols && $k != $centre && $column_gap($k) == $column_gap($j)} { set shared 1 }
        }
        if {$shared} { continue }
        foreach k [list [expr {$j + 1}] [expr {$j - 1}]] {
            if {![info exists strap_to($j)] && $k >= 1 && $k <= $cols && $k != $centre
                    && $major($k) eq $major($j) && $column_gap($k) != min($j, $k)} {
                set strap_to($j) $k
            }
        }
    }

    # Units on their column's net first. A unit off it is strapped to a
    # neighbour of its net in the row, else takes a side gap that carries its
    # net, else a free one.
    set serve [dict create]
    set nets_of [dict create]
    set homes [list [expr {$centre - 1}] $centre]
    for {set j 1} {$j <= $cols} {incr j} {
        if {$j != $centre && ![info exists strap_to($j)]} { lappend homes $column_gap($j) }
    }
    for {set pass 0} {$pass < 2} {incr pass} {
        for {set j 1} {$j <= $cols} {incr j} {
            for {set i 1} {$i <= $rows_inner} {incr i} {
                if {[dict exists $serve [list $i $j]]} { continue }
                set what [dict get $sites [list [expr {$i - 1}] [expr {$j - 1}]]]
                set name [lindex $what 0]
                if {$name eq "dummy"} { continue }
                set top [lindex [dict get $plates $name] 0]
                set home [expr {$j == $centre ? ($i <= $rows_inner / 2 ? $j - 1 : $j) : $column_gap($j)}]
                if {$top eq $major($j) && [info exists strap_to($j)]} {
                    set k $strap_to($j)
                    set other [dict get $sites [list [expr {$i - 1}] [expr {$k - 1}]]]
                    set other_name [lindex $other 0]
                    if {[lindex $what 1] ne "trim" && $other_name ne "dummy" && [lindex $other 1] ne "trim"
                            && [lindex [dict get $plates $other_name] 0] eq $top} {
                        dict set serve [list $i $j] [list strap $k]
                        dict set nets_of [expr {min($j, $k)}] strap
                        continue
                    }
                    if {$pass == 0} { continue }
                    set g [expr {$k > $j ? $j - 1 : $j}]
                } elseif {$top eq $major($j)} {
                    set g $home
                } else {
                    if {$pass == 0} { continue }
                    set g ""
                    foreach side [list [expr {$j + 1}] [expr {$j - 1}]] {
                        if {$g ne "" || $side < 1 || $side > $cols || [lindex $what 1] eq "trim"} { continue }
                        set other [dict get $sites [list [expr {$i - 1}] [expr {$side - 1}]]]
                        set other_name [lindex $other 0]
                        if {$other_name eq "dummy" || [lindex $other 1] eq "trim"} { continue }
                        set crossed [expr {min($j, $side)}]
                        if {$crossed in $homes || ([dict exists $nets_of $crossed] && [dict get $nets_of $crossed] ne "strap")} { continue }
                        if {[lindex [dict get $plates $other_name] 0] eq $top && $major($side) eq $top} {
                            set g [list strap $side]
                        }
                    }
                    if {$g ne ""} {
                        dict set serve [list $i $j] $g
                        dict set nets_of [expr {min($j, [lindex $g 1])}] strap
                        continue
                    }
                    foreach side [list [expr {$j - 1}] $j] {
                        if {$g eq "" && [dict exists $nets_of $side] && $top in [dict get $nets_of $side]} { set g $side }
                    }
                    foreach side [list $j [expr {$j - 1}]] {
                        if {$g eq "" && ![dict exists $nets_of $side]} { set g $side }
                    }
                    if {$g eq ""} { set g $home }
                }
                dict set serve [list $i $j] $g
                if {![dict exists $nets_of $g] || $top ni [dict get $nets_of $g]} { dict lappend nets_of $g $top }
            }
        }
    }

    # A strap must not cross a gap that took a line later, as a trim does
    # on a mixed column. Serve such a unit from the crossed gap instead.
    set changed 1
    while {$changed} {
        set changed 0
        set lined [dict create]
        dict for {site g} $serve {
            if {[lindex $g 0] ne "strap"} { dict set lined $g 1 }
        }
        dict for {site g} $serve {
            if {[lindex $g 0] ne "strap"} { continue }
            set crossed [expr {min([lindex $site 1], [lindex $g 1])}]
            if {[dict exists $lined $crossed]} {
                dict set serve $site $crossed
                dict set lined $crossed 1
                set changed 1
            }
        }
    }
    return $serve
}
set unit_gaps [plan_gaps]
proc serving_gap {i j} {
    global unit_gaps
    return [dict get $unit_gaps [list $i $j]]
}

# Nets in each channel: the top plates it serves, then the spines that
# collect the far-side plates next to their units
set top_slots {c3t n1 c4t n2}
set bottom_slots {c3b vss c4b}
set gap_nets [dict create]
set plate_columns [dict create]
dict for {site what} $sites {
    set name [lindex $what 0]
    if {$name eq "dummy"} { continue }
    lassign [dict get $plates $name] top bottom
    set i [expr {[lindex $site 0] + 1}]
    set j [expr {[lindex $site 1] + 1}]
    set g [serving_gap $i $j]
    if {[lindex $g 0] ne "strap"} { dict lappend gap_nets $g $top }
    if {$bottom ne "vss"} { dict lappend plate_columns $bottom $j }
}
dict for {g nets} $gap_nets {
    set ordered {}
    foreach net $top_slots { if {$net in $nets} { lappend ordered $net } }
    dict set gap_nets $g $ordered
}
# Far-plate spines run at the array's edges, c3b on the left and c4b on the
# right, to keep them and their shields out of the band
set spine_gap [dict create]
foreach net [lsort [dict keys $plate_columns]] g [list 0 $cols] {
    dict set spine_gap $net $g
    dict lappend gap_nets $g $net
}

# Put a vss line between unlike nets that share a gap, where one of them is
# a top plate
set shields {}
dict for {g nets} $gap_nets {
    set with {}
    set k 0
    foreach net $nets {
        set last [lindex $with end]
        if {$last ne "" && ($last in $top_slots || $net in $top_slots)} {
            set name "shield[incr k]"
            lappend with $name
            lappend shields [list $g $name $last $net]
        }
        lappend with $net
    }
    dict set gap_nets $g $with
}

# A gap that holds one top net alone needs no metal3: its jumpers stay on
# metal4 and the line runs in a narrow gap
proc lone_gap {g} {
    global gap_nets top_slots
    if {![dict exists $gap_nets $g]} { return 0 }
    set nets [dict get $gap_nets $g]
    return [expr {[llength $nets] == 1 && [lindex $nets 0] in $top_slots}]
}

# Column and row geometry, ring included. Metal3 that is not a bottom plate
# keeps 1.34 um from every MIM, so the jumpers and tracks sit mid-channel.
set jumper_offset 1.4
set track_offset 2.16
set slot_pitch 1.2
set narrow_gap 1.2
set row_channel 2.6
set row_track_pitch 0.6
set x 0.0
for {set j 0} {$j < $cols + 2} {incr j} {
    set side [expr {$j == 0 || $j == $cols + 1 ? $ring_depth : $unit_side}]
    lappend column_x [expr {$x + 0.2}]
    lappend column_w $side
    set x [expr {$x + $side + 0.4}]
    if {$j <= $cols} {
        set slots 0
        foreach g [list $j [expr {$cols - $j}]] {
            if {[dict exists $gap_nets $g]} { set slots [expr {max($slots, [llength [dict get $gap_nets $g]])}] }
        }
        set lone 1
        foreach g [list $j [expr {$cols - $j}]] {
            if {[dict exists $gap_nets $g] && ![lone_gap $g]} { set lone 0 }
        }
        set width [expr {$slots && !$lone ? 2 * $track_offset + ($slots - 1) * $slot_pitch : $narrow_gap}]
        lappend gap_x $x
        lappend gap_w $width
        set x [expr {$x + $width}]
    }
}
set array_right $x
set y 0.0
for {set i 0} {$i < $rows_inner + 2} {incr i} {
    set side [expr {$i == 0 || $i == $rows_inner + 1 ? $ring_depth : $unit_side}]
    set y [expr {$y + $row_channel}]
    lappend row_y [expr {$y + 0.2}]
    lappend row_h $side
    set y [expr {$y + $side + 0.4}]
}
set array_top $y

proc slot_x {g net} {
    global gap_x gap_w gap_nets track_offset slot_pitch
    if {[lone_gap $g]} { return [expr {[lindex $gap_x $g] + [lindex $gap_w $g] / 2.0}] }
    return [expr {[lindex $gap_x $g] + $track_offset + [lsearch [dict get $gap_nets $g] $net] * $slot_pitch}]
}

# Leave spare pairs undrawn, outermost first, while the array with its ring
# would exceed the MIM limit
set planned_ff 0.0
for {set i 0} {$i < $rows_inner + 2} {incr i} {
    for {set j 0} {$j < $cols + 2} {incr j} {
        set inner [expr {$i > 0 && $i <= $rows_inner && $j > 0 && $j <= $cols}]
        set what [expr {$inner ? [dict get $sites [list [expr {$i - 1}] [expr {$j - 1}]]] : "dummy"}]
        set w [lindex $column_w $j]
        set l [lindex $row_h $i]
        if {[lindex $what 1] eq "trim"} {
            set w [on_grid [expr {$unit_side * sqrt([dict get $trims [lindex $what 0]])}]]
            set l $w
        }
        set planned_ff [expr {$planned_ff + [mim_ff $w $l]}]
    }
}
set empty_sites {}
foreach pair $spare_pairs {
    if {$planned_ff <= $mim_limit_ff} { break }
    foreach site $pair {
        lappend empty_sites [list [expr {[lindex $site 0] + 1}] [expr {[lindex $site 1] + 1}]]
        set planned_ff [expr {$planned_ff - [mim_ff $unit_side $unit_side]}]
    }
}
if {[llength $empty_sites]} {
    puts "osc_core: [llength $empty_sites] spare sites left empty to keep within the MIM limit"
}

# Units with their top and bottom connections
set column_low [dict create]
set row_span [dict create]
for {set i 0} {$i < $rows_inner + 2} {incr i} {
    for {set j 0} {$j < $cols + 2} {incr j} {
        if {[list $i $j] in $empty_sites} { continue }
        set inner [expr {$i > 0 && $i <= $rows_inner && $j > 0 && $j <= $cols}]
        set what [expr {$inner ? [dict get $sites [list [expr {$i - 1}] [expr {$j - 1}]]] : "dummy"}]
        set name [lindex $what 0]
        lassign [expr {$name eq "dummy" ? {vss vss} : [dict get $plates $name]}] top bottom
        set w [lindex $column_w $j]
        set l [lindex $row_h $i]
        set x0 [lindex $column_x $j]
        set y0 [lindex $row_y $i]
        if {[lindex $what 1] eq "trim"} {
            set side [on_grid [expr {$unit_side * sqrt([dict get $trims $name])}]]
            set x0 [on_grid [expr {$x0 + ($w - $side) / 2.0}]]
            set y0 [on_grid [expr {$y0 + ($l - $side) / 2.0}]]
            set w $side
            set l $side
        }
        set small [expr {$name ne "dummy" && [lindex $what 1] ne "trim"}]
        mim_unit $x0 $y0 $w $l [expr {$small ? $plate_contact : 0}]
        set yc [on_grid [expr {$y0 + $l / 2.0}]]
        set stub_x [expr {$x0 + 0.3}]
        set plate_bottom [expr {$y0 - 0.2}]

        if {$name ne "dummy"} { set g [serving_gap $i $j] }
        if {$name eq "dummy"} {
            # dummy: top plate tied to its own bottom plate on the tab below
            draw_wire m4 $stub_x $yc $stub_x [expr {$plate_bottom - 0.2}] 0.42
            draw_via via3 $stub_x [expr {$plate_bottom - 0.2}]
        } elseif {[lindex $g 0] eq "strap"} {
            # top plate strapped to its neighbour's in the row
            set side [lindex $g 1]
            set crossed [expr {min($j, $side)}]
            if {[dict exists $gap_nets $crossed]} { fail "a strap at row $i, column $j crosses lines in gap $crossed" }
            set other_x [expr {[lindex $column_x $side] + [lindex $column_w $side] / 2.0}]
            draw_wire m4 [expr {$x0 + $w / 2.0}] $yc $other_x $yc 0.5
        } elseif {[lone_gap $g]} {
            # top plate: metal4 straight to the gap's line
            set track_x [slot_x $g $top]
            draw_wire m4 [expr {$x0 + $w / 2.0}] $yc $track_x $yc 0.5
            set key [list $g $top]
            if {![dict exists $column_low $key] || [dict get $column_low $key] > $yc} {
                dict set column_low $key $yc
            }
        } else {
            # top plate: metal4 to mid-channel, metal3 under the other lines;
            # the two columns of a pair use different heights
            set track_x [slot_x $g $top]

            # A trim's plate can be narrower than the jumper's offset, so
            # its jumper crosses the whole plate to leave no narrow step.
            set inset [expr {[lindex $what 1] eq "trim" ? 0.195 : 0.3}]
            if {$g == $j} {
                set jumper_x [expr {[lindex $gap_x $g] + $jumper_offset}]
                set jumper_y [expr {$yc + 0.5}]
                set start [expr {[lindex $what 1] eq "trim" ? $x0 + $inset : $x0 + $w / 2.0}]
                draw_wire m4 $start $jumper_y $jumper_x $jumper_y 0.5
            } else {
                set jumper_x [expr {[lindex $gap_x $g] + [lindex $gap_w $g] - $jumper_offset}]
                set jumper_y [expr {$yc - 0.5}]
                set start [expr {[lindex $what 1] eq "trim" ? $x0 + $w - $inset : $x0 + $w / 2.0}]
                draw_wire m4 $jumper_x $jumper_y $start $jumper_y 0.5
            }
            if {[lindex $what 1] ne "trim"} {
                draw_wire m4 [expr {$x0 + $w / 2.0}] $yc [expr {$x0 + $w / 2.0}] $jumper_y 0.5
            }
            draw_via via3 $jumper_x $jumper_y
            draw_wire m3 $jumper_x $jumper_y $track_x $jumper_y 0.5
            draw_via via3 $track_x $jumper_y
            set key [list $g $top]
            if {![dict exists $column_low $key] || [dict get $column_low $key] > $jumper_y} {
                dict set column_low $key $jumper_y
            }
        }

        # bottom plate: a tab, then metal1 down to the row's metal2 track
        set slot [lsearch $bottom_slots $bottom]
        set track_y [expr {[lindex $row_y $i] - 0.2 - 0.95 - $slot * $row_track_pitch}]
        draw_rect m3 [expr {$stub_x - 0.25}] [expr {$plate_bottom - 0.45}] [expr {$stub_x + 0.25}] [expr {$plate_bottom + 0.1}]
        draw_via via2 $stub_x [expr {$plate_bottom - 0.2}]
        draw_via via1 $stub_x [expr {$plate_bottom - 0.2}]
        draw_wire m1 $stub_x [expr {$plate_bottom - 0.2}] $stub_x $track_y 0.23
        draw_via via1 $stub_x $track_y
        dict lappend row_span [list $i $bottom] $stub_x
    }
}
if {$mim_drawn_ff > $mim_limit_ff} {
    fail [format "drawn cap_mim_m3_1 is %.1f fF, above %.0f fF" $mim_drawn_ff $mim_limit_ff]
}
puts [format "osc_core: drawn cap_mim_m3_1 %.1f fF" $mim_drawn_ff]

# Row tracks: vss to the bus on the left, far-side plates to their spines
set bus_x -1.7
set plate_low [dict create]
dict for {key xs} $row_span {
    lassign $key i net
    set ty [expr {[lindex $row_y $i] - 0.2 - 0.95 - [lsearch $bottom_slots $net] * $row_track_pitch}]
    if {$net eq "vss"} {
        lappend xs $bus_x
        draw_via via2 $bus_x $ty
    } else {
        set spine [slot_x [dict get $spine_gap $net] $net]
        lappend xs $spine
        draw_via via2 $spine $ty
        draw_via via3 $spine $ty
    }
    set xs [lsort -real $xs]
    draw_wire m2 [expr {[lindex $xs 0] - 0.2}] $ty [expr {[lindex $xs end] + 0.2}] $ty 0.34
    if {![dict exists $plate_low $net] || [dict get $plate_low $net] > $ty} {
        dict set plate_low $net $ty
    }
}

# ---------------------------------------------------------------------------
# Rows of devices

proc model_of {key} {
    global models
    return [dict get $models $key]
}

# Items: mos, res, cap and tap, each with its size and nets
proc mos_item {model w l nets} {
    set parameters [list w $w l $l nf 1 guard 0 topc 1 botc 0 full_metal 1]
    set info [generate_device [model_of $model] $parameters]
    set type [expr {[string index $model 0] eq "p" ? "p" : "n"}]
    return [dict create kind mos type $type well $type info $info nets $nets body [lindex $nets 3]]
}

proc res_item {w l nets} {
    set gencell [expr {$w < 0.5 ? "sky130_fd_pr__res_high_po_0p35" : "sky130_fd_pr__res_high_po_0p69"}]
    set info [generate_device $gencell [list l $l guard 0]]
    return [dict create kind res type r well r info $info nets $nets body ""]
}

proc cap_item {w l nets} {
    set info [generate_device sky130_fd_pr__cap_mim_m3_2 [list w $w l $l]]
    return [dict create kind cap type c well c info $info nets $nets body ""]
}

# Two like devices drawn on one diffusion, the first's right terminal
# shared with the second's left
proc pair_item {first second} {
    if {[dict get $first info] ne [dict get $second info]} { fail "a diffusion pair needs two like devices" }
    lassign [dict get $first nets] a on shared body
    lassign [dict get $second nets] other onb b
    if {$other ne $shared} { fail "the devices of a pair do not meet on one net" }
    set item $first
    dict set item kind pair
    dict set item nets [list $a $on $shared $body]
    dict set item second [list $shared $onb $b $body]
    return $item
}

proc tap_item {type net} {
    return [dict create kind tap type $type well [expr {$type eq "ntap" ? "p" : "n"}] nets [list $net] body $net]
}

# Expand a device table into fingers, nets mapped to the core's
proc fingers_of {table passives port_map prefix} {
    set found [dict create]
    foreach {name model w l fingers d g s b} $table {
        set nets {}
        foreach net [list $d $g $s $b] {
            lappend nets [expr {[dict exists $port_map $net] ? [dict get $port_map $net] : "${prefix}_$net"}]
        }
        set finger [on_grid [expr {double($w) / $fingers}]]
        for {set k 0} {$k < $fingers} {incr k} {
            dict lappend found $name [mos_item $model $finger $l $nets]
        }
    }
    foreach {name model w l segments a b} $passives {
        set ends {}
        foreach net [list $a $b] {
            lappend ends [expr {[dict exists $port_map $net] ? [dict get $port_map $net] : "${prefix}_$net"}]
        }
        if {$model eq "cap"} {
            dict lappend found $name [cap_item $w $l $ends]
        } else {
            foreach item [series $name $w $l $segments {*}$ends] { dict lappend found $name $item }
        }
    }
    return $found
}

# A resistor in even segments keeps both ends on the lower side
proc series {name w l segments a b} {
    if {$segments == 1} { return [list [res_item $w $l [list $b $a]]] }
    set part [on_grid [expr {double($l) / $segments}]]
    set items {}
    set lower $a
    for {set k 1} {$k <= $segments} {incr k} {
        if {$k == $segments} {
            set next $b
        } else {
            set next "${name}_joint$k"
        }
        if {$k % 2} {
            lappend items [res_item $w $part [list $next $lower]]
        } else {
            lappend items [res_item $w $part [list $lower $next]]
        }
        set lower $next
    }
    return $items
}

set pool [dict create]
set pool [dict merge $pool [fingers_of $buffer1 $buffer1_passives $buffer1_ports b1]]
set pool [dict merge $pool [fingers_of $buffer2 $buffer2_passives $buffer2_ports b2]]
foreach {name a b w l segments} $tap_resistors {
    dict set pool $name [series $name $w $l $segments $a $b]
}

proc take {name} {
    global pool
    set items [dict get $pool $name]
    if {![llength $items]} { fail "no finger of $name is left" }
    dict set pool $name [lrange $items 1 end]
    return [lindex $items 0]
}

# Transmission gates, mirrored in turn so that wells are shared
set tg_items {}
set flip 0
foreach {name size a b on onb} $gates {
    set n_items {}
    set p_items {}
    lassign [dict get $gate_sizes $size n] model w l fingers
    for {set k 0} {$k < $fingers} {incr k} {
        lappend n_items [mos_item $model $w $l [list $a $on $b vss]]
    }
    lassign [dict get $gate_sizes $size p] model w l fingers
    for {set k 0} {$k < $fingers} {incr k} {
        lappend p_items [mos_item $model $w $l [list $a $onb $b vdd]]
    }
    set index [lsearch $plate_pairs $name]
    if {$index >= 0 && $index % 2 == 1 && $flip && [llength $p_items] == 1} {
        set p_items [list [pair_item [lindex $tg_items end] [lindex $p_items 0]]]
        set tg_items [lrange $tg_items 0 end-1]
    } elseif {$index >= 0 && ($index % 2 == 0) == $flip} {
        fail "gate $name cannot share its plate diffusion with its pair"
    }
    set tg_items [concat $tg_items [expr {$flip ? [concat $p_items $n_items] : [concat $n_items $p_items]}]]
    set flip [expr {!$flip}]
}

set row_items [dict create gates $tg_items]
foreach {row names} $rows {
    set items {}
    foreach entry $names {
        lassign [split $entry *] name repeat
        if {$repeat eq ""} { set repeat 1 }
        for {set k 0} {$k < $repeat} {incr k} { lappend items [take $name] }
    }
    dict set row_items $row $items
}
dict for {name items} $pool {
    if {[llength $items]} { fail "[llength $items] fingers of $name are not placed" }
}

# Taps at the start of each well and every few devices
proc with_taps {items} {
    global taps_every
    set out {}
    set group ""
    set since 0
    foreach item $items {
        set kind [dict get $item kind]
        if {$kind ni {mos pair}} {
            set group ""
            lappend out $item
            continue
        }
        set key "[dict get $item type] [dict get $item body]"
        if {$key ne $group || $since >= $taps_every} {
            lappend out [tap_item [expr {[dict get $item type] eq "p" ? "ntap" : "ptap"}] [dict get $item body]]
            set group $key
            set since 0
        }
        lappend out $item
        incr since
    }
    return $out
}

# Width, height and terminals of an item at the origin
set tap_height 2.0
proc item_frame {item} {
    global tap_height
    set kind [dict get $item kind]
    if {$kind eq "tap"} {
        set width [expr {0.17 + 0.24 + 0.4}]
        return [dict create width $width height [expr {$tap_height + 0.64}] \
            below [list [list [lindex [dict get $item nets] 0] m1 [expr {$width / 2.0}] 0.3]] above {}]
    }
    set info [dict get $item info]
    lassign [dict get $info outline] ox1 oy1 ox2 oy2
    set shapes [dict get $info shapes]
    set frame [dict create width [expr {$ox2 - $ox1}] height [expr {$oy2 - $oy1}] below {} above {}]
    set nets [dict get $item nets]
    if {$kind in {mos pair}} {
        set sd {}
        foreach r [dict get $shapes viali] {
            lassign $r x1 y1 x2 y2
            if {$y2 - $y1 > 0.3} {
                lappend sd [list [expr {($x1 + $x2) / 2.0 - $ox1}] [expr {$y1 - $oy1}]]
            } else {
                dict set frame above [list [list [lindex $nets 1] m1 [expr {($x1 + $x2) / 2.0 - $ox1}] [expr {($y1 + $y2) / 2.0 - $oy1}]]]
            }
        }
        set sd [lsort -real -index 0 $sd]
        dict set frame below [list \
            [list [lindex $nets 0] m1 {*}[lindex $sd 0]] \
            [list [lindex $nets 2] m1 {*}[lindex $sd 1]]]

        # pair: the second device sits one contact pitch to the right
        if {$kind eq "pair"} {
            set pitch [expr {[lindex $sd 1 0] - [lindex $sd 0 0]}]
            lassign [dict get $item second] shared on b body
            lassign [lindex [dict get $frame above] 0] gate layer gx gy
            lassign [lindex $sd 1] sx sy
            dict set frame pitch $pitch
            dict set frame width [expr {[dict get $frame width] + $pitch}]
            dict lappend frame above [list $on m1 [expr {$gx + $pitch}] $gy]
            dict lappend frame below [list $b m1 [expr {$sx + $pitch}] $sy]
        }
    } elseif {$kind eq "res"} {
        set contacts [lsort -real -index 1 [dict get $shapes viali]]
        lassign [lindex $contacts 0] x1 y1 x2 y2
        dict set frame below [list [list [lindex $nets 1] m1 [expr {($x1 + $x2) / 2.0 - $ox1}] [expr {$y1 - $oy1}]]]
        lassign [lindex $contacts end] x1 y1 x2 y2
        dict set frame above [list [list [lindex $nets 0] m1 [expr {($x1 + $x2) / 2.0 - $ox1}] [expr {$y2 - $oy1}]]]
    } else {
        lassign [bounds [dict get $shapes mimcap2]] x1 y1 x2 y2
        dict set frame below [list [list [lindex $nets 1] plate [expr {($x1 + $x2) / 2.0 - $ox1}] [expr {$y1 - $oy1 - 0.1}]]]
        lassign [bounds [dict get $shapes mimcap2contact]] x1 y1 x2 y2
        dict set frame above [list [list [lindex $nets 0] top [expr {($x1 + $x2) / 2.0 - $ox1}] [expr {$y2 - $oy1}]]]
        dict set frame margin 1.6
    }
    return $frame
}

# Frame of an item drawn upside down: terminals change sides
proc flipped_frame {frame} {
    set height [dict get $frame height]
    set sides [dict create below {} above {}]
    foreach {from to} {below above above below} {
        set moved {}
        foreach terminal [dict get $frame $from] {
            lassign $terminal net kind tx ty
            lappend moved [list $net $kind $tx [expr {$height - $ty}]]
        }
        dict set sides $to $moved
    }
    dict set frame below [dict get $sides below]
    dict set frame above [dict get $sides above]
    return $frame
}

proc draw_tap {item x y} {
    global tap_height
    set cx [expr {$x + 0.405}]
    set y1 [expr {$y + 0.32}]
    set y2 [expr {$y1 + $tap_height}]
    set type [dict get $item type]
    set diff [expr {$type eq "ptap" ? "psd" : "nsd"}]
    set contact [expr {$type eq "ptap" ? "psc" : "nsc"}]
    draw_rect $diff [expr {$cx - 0.205}] [expr {$y1 - 0.12}] [expr {$cx + 0.205}] [expr {$y2 + 0.12}]
    draw_rect $contact [expr {$cx - 0.085}] $y1 [expr {$cx + 0.085}] $y2
    draw_rect li [expr {$cx - 0.085}] [expr {$y1 - 0.08}] [expr {$cx + 0.085}] [expr {$y2 + 0.08}]
    draw_rect mcon [expr {$cx - 0.085}] $y1 [expr {$cx + 0.085}] $y2
    draw_rect m1 [expr {$cx - 0.115}] [expr {$y1 - 0.06}] [expr {$cx + 0.115}] [expr {$y2 + 0.06}]
    return [expr {$y1 - 0.06}]
}

# Lay out a row above the given channel bottom; returns the next free y
set channel_count 0
set row_right 0.0
proc draw_row {items y0 extra_below order_below {flip 0}} {
    global gap_same gap_other row_right channel_count
    set items [with_taps $items]

    # x positions and groups
    set x 0.0
    set previous ""
    set placed {}
    set frames {}
    set margin 0.4
    foreach item $items {
        set frame [item_frame $item]
        if {$flip} { set frame [flipped_frame $frame] }
        set key "[dict get $item well] [dict get $item body]"
        if {$previous ne ""} {
            set x [expr {$x + ($key eq $previous && [dict get $item kind] in {mos pair tap} ? $gap_same : $gap_other)}]
        }
        lappend placed [list $item $frame [on_grid $x]]
        set x [expr {$x + [dict get $frame width]}]
        set previous $key
        if {[dict exists $frame margin]} { set margin [dict get $frame margin] }
    }
    set row_right [expr {max($row_right, $x)}]
    puts [format "osc_core: %d items, %.1f um wide" [llength $items] $x]

    # channel below: nets of the lower terminals
    set nets $order_below
    foreach {net kind px py} $extra_below { if {$net ni $nets} { lappend nets $net } }
    foreach entry $placed {
        foreach terminal [dict get [lindex $entry 1] below] {
            if {[lindex $terminal 0] ni $nets} { lappend nets [lindex $terminal 0] }
        }
    }
    set below "c[incr channel_count]"
    set y [channel_add $below $y0 $nets]
    foreach {net kind px py} $extra_below { add_pin $below $net $kind $px $py }
    set base [expr {$y + ($flip ? $margin : 0.4)}]

    # devices
    set height 0.0
    set wells {}
    foreach entry $placed {
        lassign $entry item frame x
        set height [expr {max($height, [dict get $frame height])}]
        if {[dict get $item kind] eq "tap"} {
            draw_tap $item $x $base
        } else {
            place_cell [dict get $item info] $x $base $flip
        }
        if {[dict get $item kind] eq "pair"} {
            place_cell [dict get $item info] [expr {$x + [dict get $frame pitch]}] $base $flip
        }
        foreach terminal [dict get $frame below] {
            lassign $terminal net kind tx ty
            add_pin $below $net $kind [expr {$x + $tx}] [expr {$base + $ty}]
        }
        if {[dict get $item type] in {p ntap}} {
            set right [expr {$x + [dict get $frame width]}]
            set top [expr {$base + [dict get $frame height]}]
            if {[llength $wells] && [lindex $wells end 0] eq [dict get $item body]
                    && $x - [lindex $wells end 3] < 1.0} {
                lset wells end 3 $right
                lset wells end 4 [expr {max([lindex $wells end 4], $top)}]
            } else {
                lappend wells [list [dict get $item body] $x $base $right $top]
            }
        }
    }
    foreach well $wells {
        lassign $well net x1 y1 x2 y2
        draw_rect nwell [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }

    # channel above: nets of the upper terminals
    set nets {}
    foreach entry $placed {
        foreach terminal [dict get [lindex $entry 1] above] {
            if {[lindex $terminal 0] ni $nets} { lappend nets [lindex $terminal 0] }
        }
    }
    set above "c[incr channel_count]"
    set y [channel_add $above [expr {$base + $height + $margin}] $nets]
    foreach entry $placed {
        lassign $entry item frame x
        foreach terminal [dict get $frame above] {
            lassign $terminal net kind tx ty
            add_pin $above $net $kind [expr {$x + $tx}] [expr {$base + $ty}]
        }
    }
    return [expr {$y + 0.4}]
}

# Array columns, spines and the vss bus enter the gates' lower channel
set array_pins {}
dict for {key low} $column_low {
    lassign $key g net
    lappend array_pins $net m4 [slot_x $g $net] [expr {$low - 0.25}]
}
foreach shield $shields {
    lassign $shield g name left right
    set low {}
    foreach net [list $left $right] {
        if {[dict exists $column_low [list $g $net]]} {
            lappend low [dict get $column_low [list $g $net]]
        } else {
            lappend low [dict get $plate_low $net]
        }
    }
    lappend array_pins vss m4 [slot_x $g $name] [expr {max([lindex $low 0], [lindex $low 1]) - 0.25}]
}
dict for {net low} $plate_low {
    if {$net eq "vss"} {
        lappend array_pins $net m3 $bus_x [expr {$low - 0.25}]
    } else {
        lappend array_pins $net m4 [slot_x [dict get $spine_gap $net] $net] [expr {$low - 0.25}]
    }
}

puts "osc_core: placing the gates and buffers"
set y [expr {$array_top + 1.6}]
set y [draw_row [dict get $row_items gates] $y $array_pins {vss vdd vref tapt pre v02 v01 -1 c3t -2 c3b -3 n2 -4 vcm -5 c4t -6 c4b -7 n1}]
foreach {row names} $rows {
    puts "osc_core: row $row"
    set y [draw_row [dict get $row_items $row] $y {} {} [expr {$row in $flipped_rows}]]
}

# ---------------------------------------------------------------------------
# Straps, tracks and the links between channels

set net_channels [dict create]
dict for {name channel} $channels {
    dict for {net ty} [dict get $channel tracks] { dict lappend net_channels $net $name }
}
# Each link is placed near its own pins, clear of other links and of the
# metal3 pads of via stacks
set obstacles {}
dict for {name channel} $channels {
    foreach p [dict get $channel pins] {
        lassign $p net kind px py
        if {$kind ne "m1"} { lappend obstacles [list $px [track_y $name $net] [track_y $name $net]] }
    }
}
set links {}
dict for {net names} $net_channels {
    if {[llength $names] < 2} { continue }
    set ends {}
    set ys {}
    foreach name $names {
        set xs {}
        foreach p [dict get $channels $name pins] {
            if {[lindex $p 0] eq $net} { lappend xs [lindex $p 2] }
        }
        set xs [lsort -real $xs]
        lappend ends [lindex $xs 0] [lindex $xs end]
        lappend ys [track_y $name $net]
    }
    set ends [lsort -real $ends]
    set ys [lsort -real $ys]
    lappend links [list $net [lindex $ends [expr {[llength $ends] / 2}]] [lindex $ys 0] [lindex $ys end]]
}
set link_x [dict create]
foreach link [lsort -decreasing -command {apply {{a b} {
        set difference [expr {([lindex $a 3] - [lindex $a 2]) - ([lindex $b 3] - [lindex $b 2])}]
        expr {$difference > 0 ? 1 : ($difference < 0 ? -1 : 0)}}}} $links] {
    lassign $link net best low high
    for {set step 0} {$step < 2000} {incr step} {
        set x [on_grid [expr {$best + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.45}]]
        if {$x < 0.5} { continue }
        set clear 1
        foreach other $obstacles {
            lassign $other ox olow ohigh onet
            set pitch [expr {$net in $quiet_links || $onet in $quiet_links ? $quiet_pitch : $link_pitch}]
            if {abs($ox - $x) < $pitch && $olow < $high + 0.9 && $ohigh > $low - 0.9} { set clear 0; break }
        }
        if {$clear} { break }
    }
    dict set link_x $net $x
    lappend obstacles [list $x $low $high $net]
}

dict for {name channel} $channels {
    set spans [dict create]
    set pads [dict create]
    foreach p [dict get $channel pins] {
        lassign $p net kind px py
        draw_pin $name $net $kind $px $py
        dict lappend spans $net $px
        if {$kind eq "m1"} { dict lappend pads $net $px }
    }

    # Join the metal1 landing pads of close pins on one net, such as both
    # ends of a dummy gate, whose separate pads would sit under metal1
    # spacing. Pins from the array land without metal1 and are left out,
    # because a joining bar to one of them could cross another net's strap.
    dict for {net xs} $pads {
        set xs [lsort -real $xs]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.6} {
                set ty [track_y $name $net]
                draw_rect m1 [expr {$a - 0.17}] [expr {$ty - 0.17}] [expr {$b + 0.17}] [expr {$ty + 0.17}]
            }
        }
    }
    dict for {net ty} [dict get $channel tracks] {
        if {![dict exists $spans $net]} { continue }
        set xs [dict get $spans $net]
        if {[dict exists $link_x $net]} { lappend xs [dict get $link_x $net] }
        set xs [lsort -real $xs]
        draw_wire m2 [expr {[lindex $xs 0] - 0.2}] $ty [expr {[lindex $xs end] + 0.2}] $ty 0.34
        if {[dict exists $link_x $net]} { draw_via via2 [dict get $link_x $net] $ty }
    }
}

dict for {net lx} $link_x {
    set ys {}
    foreach name [dict get $net_channels $net] { lappend ys [track_y $name $net] }
    set ys [lsort -real $ys]
    draw_wire m3 $lx [expr {[lindex $ys 0] - 0.25}] $lx [expr {[lindex $ys end] + 0.25}] 0.5
}

# Ports, labelled on their first track in the order of the subcircuit
set index 0
foreach port $ports {
    incr index
    set found ""
    dict for {name channel} $channels {
        if {$found eq "" && [dict exists $channel tracks $port]} { set found $name }
    }
    if {$found eq ""} { fail "port $port has no track" }
    set ty [track_y $found $port]
    set xs {}
    foreach p [dict get $channels $found pins] {
        if {[lindex $p 0] eq $port} { lappend xs [lindex $p 2] }
    }
    if {[dict exists $link_x $port]} { lappend xs [dict get $link_x $port] }
    set lx [lindex [lsort -real $xs] 0]
    box [um [expr {$lx - 0.1}]] [um [expr {$ty - 0.1}]] [um [expr {$lx + 0.1}]] [um [expr {$ty + 0.1}]]
    label $port c met2
    port make $index
}

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "osc_core: %.1f x %.1f um" [expr {($bx2 - $bx1) / 200.0}] [expr {($by2 - $by1) / 200.0}]]
writeall force
gds write osc_core.gds
puts "osc_core: wrote osc_core.gds"
quit -noprompt
