#!/usr/bin/env tclsh
# Reference tone over two windows

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

waveform::main reference {
    set options [waveform::options $argv {
        file required vector 1 fclk required phase 0.45
        first 64 split 192 last 328 periods 8 verbose flag
    }]
    set fclk [waveform::number $options fclk positive]
    set phase [waveform::number $options phase nonnegative]
    set periods [waveform::count $options periods 1]
    set first [waveform::count $options first 0]
    set split [waveform::count $options split 1]
    set last [waveform::count $options last 2]
    if {!($first < 200 && $split < $last && 200 <= $last)} {
        waveform::fail "windows must run from --first to 200 and from --split to --last, got $first, $split, $last"
    }

    lassign [waveform::read [dict get $options file] [dict get $options vector]] times values

    # Sample once a cycle over each window
    set figures {}
    foreach {name from to} [list early $first 200 late $split $last long $first $last] {
        set count [expr {$to - $from}]
        set start [expr {double($from) / $fclk}]
        set final [expr {$start + ($count - 1 + $phase) / $fclk}]
        if {$final > [lindex $times end] + 1e-6 / $fclk} {
            waveform::fail "record ends at [format %.6g [lindex $times end]] s, before cycle $to"
        }
        set samples [waveform::clock_samples $times $values $fclk $start $phase $count]
        set ratio [waveform::ratio $samples]
        lappend figures ratio_$name %.5f $ratio

        # Distortion over the last periods of the early window, as the tone bench takes it
        if {$name eq "early"} {
            set length [expr {round($periods * $ratio)}]
            set tail [lrange $samples end-[expr {$length - 1}] end]
            lappend figures thd_dbc %.3f [waveform::thd_dbc $tail $periods]
            lappend figures amp02_v %.6f [waveform::half_span $tail]
        }
        waveform::note reference $options "$name: $count samples from cycle $from"
    }
    waveform::report $figures
}
