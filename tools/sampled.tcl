#!/usr/bin/env tclsh
# Sampled transfer error of buffer1
#
# Reads the sampled bench's record, tran.txt: one time column, then the
# sampling phase p1, v01 and the output of an unloaded copy of buffer1 that
# follows node 1. At each falling edge of p1 it takes both outputs a short
# lead before the edge, while C3 still samples v01, and prints the largest
# difference and the mean difference.

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

waveform::main sampled {
    set options [waveform::options $argv {
        tran required lead 0.5e-9 min-samples 32 verbose flag
    }]
    set lead [waveform::number $options lead nonnegative]
    set minSamples [waveform::count $options min-samples 1]

    lassign [waveform::read [dict get $options tran] 1] times phase
    lassign [waveform::read [dict get $options tran] 2] - output
    lassign [waveform::read [dict get $options tran] 3] - reference

    # Falling edges of p1 through half its high level
    set instants [waveform::falling_edges $times $phase p1 $lead]
    if {[llength $instants] < $minSamples} {
        waveform::fail "record holds [llength $instants] sampling edges, $minSamples are needed"
    }

    set outputs [waveform::sample $times $output $instants]
    set references [waveform::sample $times $reference $instants]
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
