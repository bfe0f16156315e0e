#!/usr/bin/env tclsh
# Effective oscillator coefficients

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

waveform::main coeff {
    set options [waveform::options $argv {
        file required lead 0.5e-9 skip 1 early flag verbose flag
    }]
    set lead [waveform::number $options lead nonnegative]
    set skip [waveform::count $options skip 0]
    set path [dict get $options file]

    # Read the record
    set columns {p1 v(p1) p2 v(p2) n1 n1 n2 n2 v01 v(v01) v02 v(v02) vcm v(vcm)}
    if {[dict get $options early]} {
        lappend columns p1e v(p1e) p2e v(p2e)
    }
    set names [dict keys $columns]
    foreach name $names {
        lassign [waveform::read $path [dict get $columns $name]] scale values($name)
        if {$name eq "p1"} {
            set times $scale
        } elseif {$scale ne $times} {
            waveform::fail "vector [dict get $columns $name] has another time base"
        }
    }

    # Pair each sampling phase with the transfer after it. With --early each
    # phase ends where its early line falls, since the gates on that line
    # turn off first and fix the charge, and the buffers are kicked after.
    set sampling p1
    set transfer p2
    if {[dict get $options early]} {
        set sampling p1e
        set transfer p2e
    }
    set holds [waveform::falling_edges $times $values($sampling) $sampling $lead]
    set ends [waveform::falling_edges $times $values($transfer) $transfer $lead]
    set pairs {}
    set previous {}
    foreach end $ends {
        set hold {}
        foreach instant $holds {
            if {$instant < $end && ($previous eq "" || $instant > $previous)} {
                set hold $instant
            }
        }
        if {$hold ne ""} {
            lappend pairs [list $previous $hold $end]
        }
        set previous $end
    }
    set pairs [lrange $pairs $skip end]
    if {[llength $pairs] < 8} {
        waveform::fail "record holds [llength $pairs] transfers after the first $skip, 8 are needed"
    }

    # Sample every node at the end of each phase
    set holdInstants [lmap pair $pairs {lindex $pair 1}]
    set endInstants [lmap pair $pairs {lindex $pair 2}]
    foreach name $names {
        set held($name) [waveform::sample $times $values($name) $holdInstants]
        set final($name) [waveform::sample $times $values($name) $endInstants]
    }

    # Transfer onto node 1: v1n - v1p = a (s - vcm - v1n + f) + p4 (s - v1n) + c
    set rows1 {}
    set targets1 {}
    set rows2 {}
    set targets2 {}
    foreach v1p $held(n1) s $held(v02) g $held(v01) vcm $held(vcm) v2p $held(n2) \
            v1n $final(n1) f $final(v01) v2n $final(n2) h $final(v02) {
        lappend rows1 [list [expr {$s - $vcm - $v1n + $f}] [expr {$s - $v1n}] 1.0]
        lappend targets1 [expr {$v1n - $v1p}]
        # Transfer onto node 2: v2n - v2p = b (vcm - g - v2n + h) + p3 (vcm - v2n) + c
        lappend rows2 [list [expr {$vcm - $g - $v2n + $h}] [expr {$vcm - $v2n}] 1.0]
        lappend targets2 [expr {$v2n - $v2p}]
    }
    lassign [waveform::least_squares $rows1 $targets1] fit1 rms1
    lassign [waveform::least_squares $rows2 $targets2] fit2 rms2
    lassign $fit1 a p4 offset1
    lassign $fit2 b p3 offset2

    # Step of each node while its gate opens, from one transfer's end to the next hold
    set rows {}
    set steps1 {}
    set steps2 {}
    set count [llength $pairs]
    for {set k 0} {$k < $count - 1} {incr k} {
        set vcm [lindex $held(vcm) $k+1]
        lappend rows [list [expr {[lindex $final(n1) $k] - $vcm}] [expr {[lindex $final(n2) $k] - $vcm}] 1.0]
        lappend steps1 [expr {[lindex $held(n1) $k+1] - [lindex $final(n1) $k]}]
        lappend steps2 [expr {[lindex $held(n2) $k+1] - [lindex $final(n2) $k]}]
    }
    lassign [waveform::least_squares $rows $steps1] hold1
    lassign [waveform::least_squares $rows $steps2] hold2

    # Small-signal gains of the buffers: buffer1 over the middle half of
    # v01's span, so that its clipped samples stay out, buffer2 over all
    set low [tcl::mathfunc::min {*}$final(v01)]
    set high [tcl::mathfunc::max {*}$final(v01)]
    set rows {}
    set targets {}
    foreach x $final(n1) y $final(v01) {
        if {abs($y - 0.5 * ($low + $high)) <= 0.25 * ($high - $low)} {
            lappend rows [list $x 1.0]
            lappend targets $y
        }
    }
    lassign [waveform::least_squares $rows $targets] fit
    set gain1 [lindex $fit 0]
    set rows {}
    foreach x $held(n2) {
        lappend rows [list $x 1.0]
    }
    lassign [waveform::least_squares $rows $held(v02)] fit
    set gain2 [lindex $fit 0]

    # Linear loop from hold to hold: the transfer, then the steps as the gates open
    set d1 [expr {1.0 + $a + $p4 - $a * $gain1}]
    set d2 [expr {1.0 + $b * (1.0 - $gain2) + $p3}]
    set transfer [list [list [expr {1.0 / $d1}] [expr {($a + $p4) * $gain2 / $d1}]] \
        [list [expr {-$b * $gain1 / $d2}] [expr {1.0 / $d2}]]]
    lassign $hold1 h11 h12
    lassign $hold2 h21 h22
    set steps [list [list [expr {1.0 + $h11}] $h12] [list $h21 [expr {1.0 + $h22}]]]
    set loop {}
    foreach row $steps {
        set product {}
        for {set j 0} {$j < 2} {incr j} {
            lappend product [expr {[lindex $row 0] * [lindex $transfer 0 $j] + [lindex $row 1] * [lindex $transfer 1 $j]}]
        }
        lappend loop $product
    }
    lassign [waveform::rotation $loop] radius angle
    set loopRatio [expr {2.0 * acos(-1) / $angle}]

    # Clip levels of buffer1 as C3 samples them, and the swing of each node
    set vcmMean [expr {[tcl::mathop::+ {*}$held(vcm)] / double($count)}]
    set clipHigh [expr {[tcl::mathfunc::max {*}$held(v01)] - $vcmMean}]
    set clipLow [expr {$vcmMean - [tcl::mathfunc::min {*}$held(v01)]}]
    if {$clipHigh <= 0 || $clipLow <= 0} {
        waveform::fail "v01 stays on one side of vcm, no clip levels in the record"
    }
    set node1High [expr {[tcl::mathfunc::max {*}$held(n1)] - $vcmMean}]
    set node1Low [expr {$vcmMean - [tcl::mathfunc::min {*}$held(n1)]}]

    waveform::note coeff $options "$count transfers, fit residuals [format %.3g $rms1] and [format %.3g $rms2] V"
    waveform::report [list \
        a_eff %.5f $a \
        b_eff %.5f $b \
        p4_pct %.4f [expr {100.0 * $p4}] \
        p3_pct %.4f [expr {100.0 * $p3}] \
        ratio_ab %.5f [expr {$a / $b}] \
        gain1 %.5f $gain1 \
        gain2 %.5f $gain2 \
        loop_growth_pct %.4f [expr {100.0 * ($radius - 1.0)}] \
        loop_period_growth_pct %.3f [expr {100.0 * (pow($radius, $loopRatio) - 1.0)}] \
        loop_ratio %.4f $loopRatio \
        offset1_mv %.4f [expr {1000.0 * $offset1}] \
        offset2_mv %.4f [expr {1000.0 * $offset2}] \
        fit1_rms_mv %.4f [expr {1000.0 * $rms1}] \
        fit2_rms_mv %.4f [expr {1000.0 * $rms2}] \
        hold1_pct %.4f [expr {100.0 * [lindex $hold1 0]}] \
        hold2_pct %.4f [expr {100.0 * [lindex $hold2 1]}] \
        hold1_cross_pct %.4f [expr {100.0 * [lindex $hold1 1]}] \
        hold2_cross_pct %.4f [expr {100.0 * [lindex $hold2 0]}] \
        hold1_mv %.4f [expr {1000.0 * [lindex $hold1 2]}] \
        hold2_mv %.4f [expr {1000.0 * [lindex $hold2 2]}] \
        clip_high_mv %.3f [expr {1000.0 * $clipHigh}] \
        clip_low_mv %.3f [expr {1000.0 * $clipLow}] \
        node1_high_mv %.3f [expr {1000.0 * $node1High}] \
        node1_low_mv %.3f [expr {1000.0 * $node1Low}] \
        amp02_mv %.3f [expr {1000.0 * [waveform::half_span $held(v02)]}] \
        transfers %d $count]
}
