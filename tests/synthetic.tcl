# Synthetic test signals

set pi [expr {acos(-1)}]

# Seeded generator for simulator-like time steps
set seed 12345
proc uniform {} {
    global seed
    set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
    expr {$seed / 2147483648.0}
}

# Time points with steps between 0.5 and 1.5 times the nominal step
proc jittered_grid {start stop step} {
    set times [list $start]
    set time $start
    while {1} {
        set time [expr {$time + $step * (0.5 + [uniform])}]
        if {$time >= $stop - 0.25 * $step} {
            break
        }
        lappend times $time
    }
    lappend times $stop
    return $times
}

# Test tone with harmonic 2 at -40 dBc and harmonic 3 at -30 dBc unless told
# otherwise, so its distortion is 10*log10(1e-4 + 1e-3) = -29.586 dBc
proc tone {time fclk ratio {amplitude 0.4} {sign 1} {second_dbc -40} {third_dbc -30}} {
    global pi
    set angle [expr {2.0 * $pi * $time * $fclk / $ratio}]
    set second [expr {$amplitude * pow(10, $second_dbc / 20.0)}]
    set third [expr {$amplitude * pow(10, $third_dbc / 20.0)}]
    expr {0.9 + $sign * ($amplitude * sin($angle + 0.2) + $second * sin(2 * $angle + 0.3) + $third * sin(3 * $angle + 1.1))}
}
