#!/usr/bin/env tclsh
# Sampled transfer error of buffer1

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

# Value at the last time point at or before each instant
# Interpolation is avoided here because the next point may already lie in
# the p1e edge, and its kick would then leak into the sample.
proc held {times values instants} {
    set last [expr {[llength $times] - 1}]
    set index 0
    set samples {}
    foreach instant $instants {
        while {$index < $last && [lindex $times $index+1] <= $instant} {
            incr index
        }
        if {[lindex $times $index] > $instant} {
            waveform::fail "instant [format %.6g $instant] s lies before the record"
        }
        lappend samples [lindex $values $index]
    }
    return $samples
}

waveform::main sampled {
    set options [waveform::options $argv {
        tran required lead 0.5e-9 min-samples 32 verbose flag
    }]
    set lead [waveform::number $options lead nonnegative]
    set minSamples [waveform::count $options min-samples 1]

    lassign [waveform::read [dict get $options tran] 1] times phase
    lassign [waveform::read [dict get $options tran] 2] - output
    lassign [waveform::read [dict get $options tran] 3] - reference

    # Falling edges of p1e through half its high level
    # p1e, not p1, ends the sample. It opens the gate between C3's node-side
    # plate and vcm 0.6 to 1 ns ahead of p1, which fixes C3's charge. After
    # that v01 only moves the floating plate, and that gate's channel charge
    # kicks v01 through C3 by up to 8 mV.
    set instants [waveform::falling_edges $times $phase p1e $lead]
    if {[llength $instants] < $minSamples} {
        waveform::fail "record holds [llength $instants] sampling edges, $minSamples are needed"
    }

    set outputs [held $times $output $instants]
    set references [held $times $reference $instants]
    set worst 0.0
    set sum 0.0
    foreach y $outputs x $references {
        set error [expr {$y - $x}]
        set sum [expr {$sum + $error}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    set count [llength $outputs]
    waveform::note sampled $options "$count samples, reference from [format %.4f [tcl::mathfunc::min {*}$references]] to [format %.4f [tcl::mathfunc::max {*}$references]] V"
    waveform::report [list \
        sampled_err_mv %.3f [expr {1000.0 * abs($worst)}] \
        sampled_worst_mv %.3f [expr {1000.0 * $worst}] \
        sampled_mean_mv %.3f [expr {1000.0 * $sum / $count}] \
        sampled_count %d $count]
}
