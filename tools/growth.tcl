#!/usr/bin/env tclsh
# Small-signal growth of the oscillator

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

waveform::main growth {
    set options [waveform::options $argv {
        file required clock v(p1) vector v(v02) reference v(vcm) lead 0.5e-9 skip 8 verbose flag
    }]
    set lead [waveform::number $options lead nonnegative]
    set skip [waveform::count $options skip 0]
    set path [dict get $options file]

    # Read the record
    lassign [waveform::read $path [dict get $options clock]] times clock
    foreach name {vector reference} {
        lassign [waveform::read $path [dict get $options $name]] scale values($name)
        if {$scale ne $times} {
            waveform::fail "vector [dict get $options $name] has another time base"
        }
    }

    # Sample v02 against vcm at the end of each sampling phase
    set instants [lrange [waveform::falling_edges $times $clock [dict get $options clock] $lead] $skip end]
    set signal [waveform::sample $times $values(vector) $instants]
    set reference [waveform::sample $times $values(reference) $instants]
    set samples [lmap v $signal r $reference {expr {$v - $r}}]
    set count [llength $samples]
    if {$count < 48} {
        waveform::fail "record holds $count sampling phases after the first $skip, 48 are needed"
    }

    # Fit the sampled loop x[n] = c1 x[n-1] + c2 x[n-2] + c0
    set rows {}
    set targets {}
    for {set n 2} {$n < $count} {incr n} {
        lappend rows [list [lindex $samples $n-1] [lindex $samples $n-2] 1.0]
        lappend targets [lindex $samples $n]
    }
    lassign [waveform::least_squares $rows $targets] fit rms
    lassign $fit c1 c2
    lassign [waveform::rotation [list [list $c1 $c2] {1.0 0.0}]] radius angle
    set ratio [expr {2.0 * acos(-1) / $angle}]

    # Envelope of each whole tone period, first and last
    set width [expr {int(round($ratio))}]
    set periods [expr {$count / $width}]
    if {$periods < 3} {
        waveform::fail "record holds $periods tone periods of $width samples, 3 are needed"
    }
    set first [waveform::half_span [lrange $samples 0 $width-1]]
    set last [waveform::half_span [lrange $samples [expr {($periods - 1) * $width}] [expr {$periods * $width - 1}]]]
    if {$first <= 0} {
        waveform::fail "v02 does not move in the first tone period"
    }

    waveform::note growth $options "$count samples, fit residual [format %.3g $rms] V, $periods periods of $width samples"
    waveform::report [list \
        growth_pct %.3f [expr {100.0 * (pow($radius, $ratio) - 1.0)}] \
        growth_cycle_pct %.4f [expr {100.0 * ($radius - 1.0)}] \
        loop_ratio %.4f $ratio \
        envelope_first_mv %.3f [expr {1000.0 * $first}] \
        envelope_last_mv %.3f [expr {1000.0 * $last}] \
        envelope_periods %d $periods \
        fit_rms_uv %.3f [expr {1e6 * $rms}]]
}
