#!/usr/bin/env tclsh
# Comparator decisions against their input
#
# Reads a record of one time column and the vectors named by --clock,
# --plus, --minus and --decision. Each rising edge of the clock is a strobe:
# the input difference plus - minus is taken at that edge, the decision at
# the clock's next falling edge. A decision disagrees when it is high with
# the difference below the threshold, or low with it above, by more than
# --margin. The threshold is zero, or with --trip the level at which the
# decisions change, printed as the offset. The first --skip strobes are left
# out.

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

# Edges through a level, as {instant ...}, interpolated between time points
proc edges {times values level direction} {
    set instants {}
    for {set k 1} {$k < [llength $times]} {incr k} {
        set v0 [lindex $values $k-1]
        set v1 [lindex $values $k]
        if {$direction eq "rise" ? ($v0 < $level && $v1 >= $level) : ($v0 >= $level && $v1 < $level)} {
            set t0 [lindex $times $k-1]
            set t1 [lindex $times $k]
            lappend instants [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    return $instants
}

# Disagreements with a threshold
proc disagreements {differences decisions threshold margin} {
    set count 0
    foreach difference $differences decision $decisions {
        set excess [expr {$difference - $threshold}]
        if {($decision && $excess < -$margin) || (!$decision && $excess > $margin)} {
            incr count
        }
    }
    return $count
}

# Threshold with the fewest disagreements, midway in the widest such gap
proc trip {differences decisions} {
    set sorted [lsort -real -unique $differences]
    if {[llength $sorted] < 2} {
        waveform::fail "the input difference never changes"
    }
    set best {}
    set fewest Inf
    set widest -1.0
    foreach low [lrange $sorted 0 end-1] high [lrange $sorted 1 end] {
        set threshold [expr {($low + $high) / 2.0}]
        set count [disagreements $differences $decisions $threshold 0.0]
        set width [expr {$high - $low}]
        if {$count < $fewest || ($count == $fewest && $width > $widest)} {
            set fewest $count
            set widest $width
            set best $threshold
        }
    }
    return $best
}

waveform::main decisions {
    set options [waveform::options $argv {
        file required clock required plus required minus required decision required
        name decision margin 0 skip 0 trip flag min-decisions 8 verbose flag
    }]
    set path [dict get $options file]
    set name [dict get $options name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        waveform::fail "option --name must be a plain identifier, got '$name'"
    }
    set margin [expr {1e-3 * [waveform::number $options margin nonnegative]}]
    set minDecisions [waveform::count $options min-decisions 1]
    set skip [waveform::count $options skip 0]

    # Read the four vectors
    lassign [waveform::read $path [dict get $options clock]] times clock
    lassign [waveform::read $path [dict get $options plus]] - plus
    lassign [waveform::read $path [dict get $options minus]] - minus
    lassign [waveform::read $path [dict get $options decision]] - decision

    # Strobes and the falling edge after each
    set high [tcl::mathfunc::max {*}$clock]
    set low [tcl::mathfunc::min {*}$clock]
    if {$high - $low < 0.5} {
        waveform::fail "the clock swings only [format %.3f [expr {$high - $low}]] V, no strobe in the record"
    }
    set level [expr {($high + $low) / 2.0}]
    set rises [edges $times $clock $level rise]
    set falls [edges $times $clock $level fall]
    set strobes {}
    set reads {}
    foreach rise [lrange $rises $skip end] {
        set index [lsearch -real -sorted -bisect $falls $rise]
        set next [lindex $falls [expr {$index + 1}]]
        if {$next ne ""} {
            lappend strobes $rise
            lappend reads $next
        }
    }
    if {[llength $strobes] < $minDecisions} {
        waveform::fail "record holds [llength $strobes] complete strobes, $minDecisions are needed"
    }

    # Input difference at each strobe, decision at its end
    set differences {}
    foreach p [waveform::sample $times $plus $strobes] m [waveform::sample $times $minus $strobes] {
        lappend differences [expr {$p - $m}]
    }
    set decisions [lmap value [waveform::sample $times $decision $reads] {expr {$value > $level}}]

    # Judge against zero or against the trip level
    set threshold 0.0
    if {[dict get $options trip]} {
        if {[lsearch $decisions 1] < 0 || [lsearch $decisions 0] < 0} {
            waveform::fail "every decision is [lindex $decisions 0], the trip level lies outside the record"
        }
        set threshold [trip $differences $decisions]
    }
    set count [disagreements $differences $decisions $threshold $margin]
    set judged 0
    foreach difference $differences {
        if {abs($difference - $threshold) > $margin} {
            incr judged
        }
    }

    if {[dict get $options verbose]} {
        foreach strobe $strobes difference $differences decision $decisions {
            puts stderr [format "decisions: %.4e s  %+8.3f mV  %d" $strobe [expr {1000 * $difference}] $decision]
        }
    }
    waveform::note decisions $options "[llength $decisions] strobes, $judged judged, input from [format %.2f [expr {1000 * [tcl::mathfunc::min {*}$differences]}]] to [format %.2f [expr {1000 * [tcl::mathfunc::max {*}$differences]}]] mV"
    set figures [list ${name}_count %d [llength $decisions] ${name}_errors %d $count]
    if {[dict get $options trip]} {
        lappend figures ${name}_offset_mv %.3f [expr {1000 * $threshold}]
    }
    waveform::report $figures
}
