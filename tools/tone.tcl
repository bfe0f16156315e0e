#!/usr/bin/env tclsh
# Tone ratio and distortion

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

waveform::main tone {
    set options [waveform::options $argv {
        file required vector 1 fclk required phase 0
        start none stop none cycles none periods 8 verbose flag
    }]
    set fclk [waveform::number $options fclk positive]
    set phase [waveform::number $options phase nonnegative]
    set periods [waveform::count $options periods 1]
    if {$phase >= 1} {
        waveform::fail "option --phase must lie in \[0, 1), got $phase"
    }
    if {[waveform::has $options stop] && [waveform::has $options cycles]} {
        waveform::fail "give --stop or --cycles, not both"
    }

    # Read the record
    lassign [waveform::read [dict get $options file] [dict get $options vector]] times values
    set end [lindex $times end]

    # Start at the first saved point unless told otherwise
    if {[waveform::has $options start]} {
        set start [waveform::number $options start]
    } else {
        set start [lindex $times 0]
    }

    # Sample once a clock cycle
    if {[waveform::has $options cycles]} {
        set count [waveform::count $options cycles 2]
        set last [expr {$start + ($count - 1 + $phase) / $fclk}]
        if {$last > $end + 1e-6 / $fclk} {
            waveform::fail "record ends at [format %.6g $end] s, before the last of $count cycles at [format %.6g $last] s"
        }
    } else {
        set stop $end
        if {[waveform::has $options stop]} {
            set stop [waveform::number $options stop]
            if {$stop > $end} {
                waveform::fail "record ends at [format %.6g $end] s, before --stop [format %.6g $stop] s"
            }
        }
        set count [waveform::cycles_between $fclk $start $stop $phase]
    }
    if {$count < 2} {
        waveform::fail "fewer than two clock cycles between --start and the end of the window"
    }
    set samples [waveform::clock_samples $times $values $fclk $start $phase $count]
    waveform::note tone $options "$count samples from [format %.6g $start] s"

    # Measure the ratio from the crossings
    set ratio [waveform::ratio $samples]

    # Measure distortion over the last periods
    set length [expr {round($periods * $ratio)}]
    if {$length > $count} {
        waveform::fail "distortion needs $length samples ($periods periods at a ratio of [format %.4f $ratio]) but the record holds $count"
    }
    set tail [lrange $samples end-[expr {$length - 1}] end]
    set thd [waveform::thd_dbc $tail $periods]
    lassign [waveform::harmonics_dbc $tail $periods {2 3}] second third
    set amplitude [waveform::half_span $tail]
    waveform::note tone $options "distortion over the last $length samples"

    waveform::report [list \
        ratio %.5f $ratio \
        thd_dbc %.3f $thd \
        h2_dbc %.3f $second \
        h3_dbc %.3f $third \
        amp02_v %.6f $amplitude]
}
