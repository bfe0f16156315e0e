# Waveform reading and sampling

namespace eval waveform {
    variable number {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# Errors raised here reach the user as plain messages, while any other Tcl
# error is reported with its trace because it points at a bug in a tool.
proc waveform::fail {message} {
    return -code error -errorcode {HOMETONE} $message
}

proc waveform::main {tool body} {
    if {[catch {uplevel #0 $body} message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "HOMETONE"} {
            puts stderr "$tool: error: $message"
        } else {
            puts stderr "$tool: internal error: [dict get $options -errorinfo]"
        }
        exit 1
    }
    exit 0
}

proc waveform::is_number {text} {
    variable number
    regexp $number $text
}

proc waveform::is_finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < Inf}} finite]} {
        return 0
    }
    return $finite
}

# Command line

# Each spec entry maps an option to its default. The default "required" makes
# the option mandatory, "none" leaves it unset and "flag" takes no value.
proc waveform::options {arguments spec} {
    set values [dict create]
    dict for {name default} $spec {
        if {$default ni {required none flag}} {
            dict set values $name $default
        }
    }

    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {![regexp {^--?([a-z][a-z0-9-]*)(=(.*))?$} $word -> name -> inline]} {
            fail "unexpected argument '$word'"
        }
        if {$name eq "v" && [dict exists $spec verbose]} {
            set name verbose
        }
        if {![dict exists $spec $name]} {
            fail "unknown option --$name (known: [join [lmap option [dict keys $spec] {string cat "--$option"}] {, }])"
        }
        if {[dict get $spec $name] eq "flag"} {
            dict set values $name 1
            continue
        }
        if {[string first = $word] >= 0} {
            dict set values $name $inline
        } elseif {[llength $arguments] == 0} {
            fail "option --$name needs a value"
        } else {
            set arguments [lassign $arguments value]
            dict set values $name $value
        }
    }

    dict for {name default} $spec {
        if {$default eq "required" && ![dict exists $values $name]} {
            fail "option --$name is required"
        }
        if {$default eq "flag" && ![dict exists $values $name]} {
            dict set values $name 0
        }
    }
    return $values
}

proc waveform::number {values name {check {}}} {
    set text [dict get $values $name]
    if {![is_number $text]} {
        fail "option --$name must be a number, got '$text'"
    }
    set value [expr {double($text)}]
    switch -- $check {
        positive {
            if {$value <= 0} {
                fail "option --$name must be positive, got $text"
            }
        }
        nonnegative {
            if {$value < 0} {
                fail "option --$name must not be negative, got $text"
            }
        }
    }
    return $value
}

proc waveform::count {values name {minimum 1}} {
    set text [dict get $values $name]
    if {![string is integer -strict $text] || $text < $minimum} {
        fail "option --$name must be an integer of at least $minimum, got '$text'"
    }
    return [expr {int($text)}]
}

proc waveform::has {values name} {
    dict exists $values $name
}

# File reading

# Reads one vector of an ngspice wrdata file and returns {times values}.
# Lines starting with '#' are comments. An optional header line of names
# (set wr_vecnames) must start with "time". Columns come as time/value pairs,
# or as one time column followed by the vectors (set wr_singlescale), which
# is assumed for an odd column count or a header with a single "time".
proc waveform::read {path {vector 1}} {
    variable number

    if {![file exists $path]} {
        fail "file '$path' does not exist"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot open '$path': $channel"
    }
    set text [::read $channel]
    close $channel
    if {[string length $text] == 0} {
        fail "file '$path' is empty"
    }
    if {[string index $text end] ne "\n"} {
        fail "file '$path' is truncated: its last line has no line end"
    }

    # Find the header and the column layout
    set lines [split [string range $text 0 end-1] \n]
    set names {}
    set columns 0
    set lineNumber 0
    set first -1
    foreach line $lines {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] time]} {
            set names $fields
            set first $lineNumber
        } else {
            set first [expr {$lineNumber - 1}]
        }
        break
    }
    if {$first < 0} {
        fail "file '$path' holds no data lines"
    }

    if {[llength $names] > 0} {
        set columns [llength $names]
        set singleScale [expr {[llength [lsearch -all -nocase -exact $names time]] == 1}]
    }

    # Choose the time and value columns once the column count is known
    set timeColumn -1
    set valueColumn -1
    set data {}
    set lineNumber $first
    foreach line [lrange $lines $first end] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$columns == 0} {
            set columns [llength $fields]
            set singleScale [expr {$columns % 2 == 1}]
        }
        if {[llength $fields] != $columns} {
            fail "line $lineNumber of '$path' has [llength $fields] fields where $columns are expected (truncated or garbled record)"
        }
        if {$timeColumn < 0} {
            lassign [columns $path $names $columns $singleScale $vector] timeColumn valueColumn
        }
        set index 0
        foreach field $fields {
            incr index
            if {![regexp $number $field]} {
                fail "line $lineNumber of '$path': field $index is not a number: '$field'"
            }
        }
        lappend data $lineNumber [lindex $fields $timeColumn] [lindex $fields $valueColumn]
    }

    if {[llength $data] < 6} {
        fail "file '$path' holds fewer than two time points"
    }

    # Check that time never goes back
    set times {}
    set values {}
    set previous -Inf
    foreach {lineNumber time value} $data {
        set time [expr {double($time)}]
        if {$time < $previous} {
            fail "line $lineNumber of '$path': time $time goes back from $previous"
        }
        set previous $time
        lappend times $time
        lappend values [expr {double($value)}]
    }
    if {[lindex $times end] <= [lindex $times 0]} {
        fail "file '$path' spans no time"
    }
    return [list $times $values]
}

proc waveform::columns {path names columns singleScale vector} {
    if {$columns < 2} {
        fail "file '$path' has $columns column, at least a time and a value are needed"
    }
    set vectors [expr {$singleScale ? $columns - 1 : $columns / 2}]

    # Resolve a vector name through the header
    if {![string is integer -strict $vector]} {
        if {[llength $names] == 0} {
            fail "vector '$vector' can only be chosen by name when the file has a header line"
        }
        set position [lsearch -exact $names $vector]
        if {$position < 1 || [string equal -nocase $vector time]} {
            fail "file '$path' has no vector named '$vector' (header: $names)"
        }
        set vector [expr {$singleScale ? $position : ($position + 1) / 2}]
    }

    if {$vector < 1 || $vector > $vectors} {
        fail "file '$path' holds $vectors vector(s), vector $vector was asked for"
    }
    if {$singleScale} {
        return [list 0 $vector]
    }
    return [list [expr {2 * ($vector - 1)}] [expr {2 * $vector - 1}]]
}

# Sampling

# Interpolates linearly at ascending instants, which must lie in the record.
proc waveform::sample {times values instants} {
    set start [lindex $times 0]
    set end [lindex $times end]
    set last [expr {[llength $times] - 2}]
    set index 0
    set previous -Inf
    set samples {}
    foreach instant $instants {
        if {$instant < $previous} {
            fail "sampling instants must ascend"
        }
        set previous $instant
        if {$instant < $start || $instant > $end} {
            fail "instant [format %.6g $instant] s lies outside the record ([format %.6g $start] to [format %.6g $end] s)"
        }
        while {$index < $last && [lindex $times $index+1] < $instant} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        if {$t1 == $t0} {
            lappend samples $v1
        } else {
            lappend samples [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}]
        }
    }
    return $samples
}

# Instants a lead before each falling edge of a clock phase through mid-swing
proc waveform::falling_edges {times phase name lead} {
    set high [tcl::mathfunc::max {*}$phase]
    set low [tcl::mathfunc::min {*}$phase]
    if {$high - $low < 0.5} {
        waveform::fail "$name swings only [format %.3f [expr {$high - $low}]] V, no clock in the record"
    }
    set level [expr {($high + $low) / 2.0}]
    set start [lindex $times 0]
    set edges {}
    for {set k 1} {$k < [llength $times]} {incr k} {
        set v0 [lindex $phase $k-1]
        set v1 [lindex $phase $k]
        if {$v0 >= $level && $v1 < $level} {
            set t0 [lindex $times $k-1]
            set t1 [lindex $times $k]
            set instant [expr {$t0 + ($t1 - $t0) * ($v0 - $level) / ($v0 - $v1) - $lead}]
            if {$instant >= $start} {
                lappend edges $instant
            }
        }
    }
    return $edges
}

# The sign-off command writes the extracted core into a run's cells.spice
# under a header line, so that line tells extracted from schematic.
proc waveform::netlist_of {folder} {
    set path [file join $folder cells.spice]
    if {![file exists $path]} {
        fail "no cells.spice in '$folder'"
    }
    set channel [open $path r]
    set head [::read $channel 4000]
    close $channel
    if {[string match "*extracted by Magic*" $head]} {
        return "extracted core"
    }
    return "schematic"
}

# Whole text of a file
proc waveform::read_text {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# Runs another figure tool and returns its figures as a dict
proc waveform::tool_figures {arguments} {
    if {[catch {exec tclsh {*}$arguments 2>@1} output]} {
        waveform::fail "[lindex $arguments 0] failed: $output"
    }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Samples once a clock cycle at start + (k + phase)/fclk for k = 0 .. count-1.
# The last instant may overshoot the record end by rounding, so it is clamped.
proc waveform::clock_samples {times values fclk start phase count} {
    set end [lindex $times end]
    set instants {}
    for {set k 0} {$k < $count} {incr k} {
        set instant [expr {$start + ($k + $phase) / $fclk}]
        if {$instant > $end && $instant - $end < 1e-6 / $fclk} {
            set instant $end
        }
        lappend instants $instant
    }
    return [sample $times $values $instants]
}

# Number of clock instants from start + phase/fclk up to stop
proc waveform::cycles_between {fclk start stop phase} {
    set span [expr {($stop - $start) * $fclk - $phase}]
    if {$span < 0} {
        return 0
    }
    return [expr {int(floor($span + 1e-6)) + 1}]
}

# Measures

proc waveform::half_span {samples} {
    if {[llength $samples] == 0} {
        fail "no samples to measure"
    }
    set high [tcl::mathfunc::max {*}$samples]
    set low [tcl::mathfunc::min {*}$samples]
    expr {($high - $low) / 2.0}
}

# Rising crossings of a sampled sequence through its mid level, as fractional
# sample positions. A crossing counts only after the sequence has been below
# the level by a tenth of the half span, so noise at the level adds none.
proc waveform::rising_crossings {samples} {
    set high [tcl::mathfunc::max {*}$samples]
    set low [tcl::mathfunc::min {*}$samples]
    set level [expr {($high + $low) / 2.0}]
    set guard [expr {0.1 * ($high - $low) / 2.0}]
    if {$high - $low <= 0} {
        return {}
    }
    set crossings {}
    set armed 0
    set previous [lindex $samples 0]
    set index 0
    foreach value [lrange $samples 1 end] {
        if {$previous < $level - $guard} {
            set armed 1
        }
        if {$armed && $previous < $level && $value >= $level} {
            lappend crossings [expr {$index + ($level - $previous) / ($value - $previous)}]
            set armed 0
        }
        set previous $value
        incr index
    }
    return $crossings
}

# Samples per tone period from the first and last rising crossings.
# The mid level between the extreme samples is used rather than the mean,
# because it needs no period estimate, and a level error moves every
# crossing by the same fraction of a period once the tone is steady.
proc waveform::ratio {samples} {
    set crossings [rising_crossings $samples]
    set found [llength $crossings]
    if {$found == 0} {
        fail "no rising crossings in [llength $samples] samples"
    }
    if {$found < 3} {
        fail "only $found rising crossing(s) in [llength $samples] samples, at least 3 are needed"
    }
    expr {([lindex $crossings end] - [lindex $crossings 0]) / ($found - 1)}
}

# Power at one DFT bin of a sequence
proc waveform::bin_power {samples bin} {
    set count [llength $samples]
    set real 0.0
    set imaginary 0.0
    set step [expr {2.0 * acos(-1) * $bin / $count}]
    set n 0
    foreach value $samples {
        set angle [expr {$step * $n}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr n
    }
    expr {$real * $real + $imaginary * $imaginary}
}

# Sequence less its mean, under a periodic Hann window
proc waveform::hann {samples} {
    set count [llength $samples]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set windowed {}
    set n 0
    foreach value $samples {
        lappend windowed [expr {($value - $mean) * (0.5 - 0.5 * cos(2.0 * acos(-1) * $n / $count))}]
        incr n
    }
    return $windowed
}

# Power of the tone at bin `center`, summed over the bin and both neighbours
proc waveform::lobe_power {windowed center} {
    set power 0.0
    foreach bin [list [expr {$center - 1}] $center [expr {$center + 1}]] {
        set power [expr {$power + [bin_power $windowed $bin]}]
    }
    return $power
}

# Windowed sequence and its fundamental's power, for a sequence holding
# exactly `periods` tone periods and harmonics up to `highest`
proc waveform::tone_spectrum {samples periods highest} {
    set count [llength $samples]
    set top [expr {$highest * $periods + 1}]
    if {$top >= $count / 2} {
        fail "$count samples are too few to resolve harmonic $highest of $periods periods"
    }
    set windowed [hann $samples]
    set fundamental [lobe_power $windowed $periods]
    if {$fundamental <= 0} {
        fail "no fundamental at bin $periods"
    }
    list $windowed $fundamental
}

# Harmonic distortion of a sequence holding exactly `periods` tone periods.
# The mean is removed and a periodic Hann window applied. Each tone's power
# is summed over its bin and both neighbours, which holds the Hann main lobe
# when the period count is rounded to whole samples.
proc waveform::thd_dbc {samples periods {harmonics {2 3 4 5}}} {
    lassign [tone_spectrum $samples $periods [tcl::mathfunc::max {*}$harmonics]] windowed fundamental
    set distortion 0.0
    foreach harmonic $harmonics {
        set distortion [expr {$distortion + [lobe_power $windowed [expr {$harmonic * $periods}]]}]
    }
    if {$distortion <= 0} {
        fail "harmonic power is zero, THD is undefined"
    }
    expr {10.0 * log10($distortion / $fundamental)}
}

# Each harmonic's power against the fundamental, on the same window as thd_dbc
proc waveform::harmonics_dbc {samples periods harmonics} {
    lassign [tone_spectrum $samples $periods [tcl::mathfunc::max {*}$harmonics]] windowed fundamental
    set levels {}
    foreach harmonic $harmonics {
        set power [lobe_power $windowed [expr {$harmonic * $periods}]]
        if {$power <= 0} {
            fail "harmonic $harmonic has no power, its level is undefined"
        }
        lappend levels [expr {10.0 * log10($power / $fundamental)}]
    }
    return $levels
}

# Fits

# Solves the normal equations of y = sum(c_i x_i) by Gaussian elimination.
# Returns the coefficients and the rms residual.
proc waveform::least_squares {rows targets} {
    set width [llength [lindex $rows 0]]
    set count [llength $rows]
    if {$count < $width + 2} {
        fail "$count transfers are too few to fit $width terms"
    }

    # Build the normal equations
    for {set i 0} {$i < $width} {incr i} {
        for {set j 0} {$j <= $width} {incr j} {
            set m($i,$j) 0.0
        }
    }
    foreach row $rows target $targets {
        for {set i 0} {$i < $width} {incr i} {
            set xi [lindex $row $i]
            for {set j 0} {$j < $width} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + $xi * [lindex $row $j]}]
            }
            set m($i,$width) [expr {$m($i,$width) + $xi * $target}]
        }
    }

    # Eliminate with partial pivoting
    set scale 0.0
    for {set i 0} {$i < $width} {incr i} {
        set scale [expr {max($scale, abs($m($i,$i)))}]
    }
    for {set k 0} {$k < $width} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $width} {incr i} {
            if {abs($m($i,$k)) > abs($m($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($m($pivot,$k)) <= 1e-9 * $scale} {
            fail "the levels do not separate the terms of the fit (singular at term [expr {$k + 1}])"
        }
        if {$pivot != $k} {
            for {set j 0} {$j <= $width} {incr j} {
                set swap $m($k,$j)
                set m($k,$j) $m($pivot,$j)
                set m($pivot,$j) $swap
            }
        }
        for {set i [expr {$k + 1}]} {$i < $width} {incr i} {
            set factor [expr {$m($i,$k) / $m($k,$k)}]
            for {set j $k} {$j <= $width} {incr j} {
                set m($i,$j) [expr {$m($i,$j) - $factor * $m($k,$j)}]
            }
        }
    }
    set solution [lrepeat $width 0.0]
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        set sum $m($i,$width)
        for {set j [expr {$i + 1}]} {$j < $width} {incr j} {
            set sum [expr {$sum - $m($i,$j) * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / $m($i,$i)}]
    }

    # Residual of the fit
    set squares 0.0
    foreach row $rows target $targets {
        set estimate 0.0
        foreach x $row c $solution {
            set estimate [expr {$estimate + $x * $c}]
        }
        set squares [expr {$squares + ($target - $estimate) ** 2}]
    }
    return [list $solution [expr {sqrt($squares / $count)}]]
}

# Complex eigenvalue pair of a real 2x2 map {{m11 m12} {m21 m22}}, as
# {radius angle}: the growth a step and the turn a step in radians
proc waveform::rotation {matrix} {
    lassign $matrix first second
    lassign $first m11 m12
    lassign $second m21 m22
    set trace [expr {$m11 + $m22}]
    set determinant [expr {$m11 * $m22 - $m12 * $m21}]
    set discriminant [expr {$trace * $trace - 4.0 * $determinant}]
    if {$discriminant >= 0 || $determinant <= 0} {
        fail "the fitted loop does not oscillate (real eigenvalues)"
    }
    list [expr {sqrt($determinant)}] [expr {atan2(sqrt(-$discriminant), $trace)}]
}

# Output

# Prints "name = value" lines, only once every value is finite, so that a
# failed measure never leaves part of its figures on stdout.
proc waveform::report {figures} {
    set lines {}
    foreach {name format value} $figures {
        if {![is_finite $value]} {
            fail "$name is not a finite number ($value)"
        }
        lappend lines "$name = [format $format $value]"
    }
    puts [join $lines \n]
}

proc waveform::note {tool options text} {
    if {[dict get $options verbose]} {
        puts stderr "$tool: $text"
    }
}
