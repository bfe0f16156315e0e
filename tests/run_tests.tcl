#!/usr/bin/env tclsh
# Measurement tool tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tools [file join $root tools]
set cases [file join $here cases]
source [file join $tools waveform.tcl]
source [file join $here synthetic.tcl]

set passed 0
set failed 0

proc pass {name} {
    global passed
    incr passed
    puts "PASS $name"
}

proc flunk {name detail} {
    global failed
    incr failed
    puts "FAIL $name: $detail"
}

proc case {name} {
    global cases
    file join $cases $name
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Runs a tool and returns {status stdout stderr}
proc run_tool {tool arguments} {
    global tools
    set paths {}
    foreach stream {output errors} {
        close [file tempfile path]
        lappend paths $path
    }
    lassign $paths outputPath errorPath
    set status [catch {exec [info nameofexecutable] [file join $tools $tool.tcl] {*}$arguments > $outputPath 2> $errorPath} message options]
    set code 0
    if {$status} {
        set errorCode [dict get $options -errorcode]
        set code [expr {[lindex $errorCode 0] eq "CHILDSTATUS" ? [lindex $errorCode 2] : -1}]
    }
    set result [list $code]
    foreach path $paths {
        set channel [open $path]
        lappend result [read $channel]
        close $channel
        file delete $path
    }
    if {$code == -1} {
        lset result 2 "could not run $tool: $message"
    }
    return $result
}

# Reads "name = number" lines and rejects any other line that is not a comment
proc parse_figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*) = (\S+)$} $line -> name value]
            || ![waveform::is_finite $value]} {
            return -code error "unexpected output line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Checks each {figure expected tolerance} against what the tool printed
proc expect_figures {name tool arguments expectations} {
    lassign [run_tool $tool $arguments] code output errors
    if {$code != 0} {
        flunk $name "exit status $code: [string trim $errors]"
        return {}
    }
    if {[catch {parse_figures $output} figures]} {
        flunk $name $figures
        return {}
    }
    foreach {figure expected tolerance} $expectations {
        if {![dict exists $figures $figure]} {
            flunk $name "no figure $figure in '$output'"
            return {}
        }
        set value [dict get $figures $figure]
        if {![close_to $value $expected $tolerance]} {
            flunk $name "$figure = $value, expected $expected within $tolerance"
            return {}
        }
    }
    pass $name
    return $figures
}

# A failing tool must exit non-zero, say why on stderr and print no figure
proc expect_failure {name tool arguments message} {
    lassign [run_tool $tool $arguments] code output errors
    if {$code == 0} {
        flunk $name "tool succeeded with '[string trim $output]'"
    } elseif {[string trim $output] ne ""} {
        flunk $name "figures printed on failure: '[string trim $output]'"
    } elseif {[string first $message $errors] < 0} {
        flunk $name "expected '$message' on stderr, got '[string trim $errors]'"
    } else {
        pass $name
    }
}

proc check {name condition detail} {
    if {[uplevel 1 [list expr $condition]]} {
        pass $name
    } else {
        flunk $name [uplevel 1 [list subst $detail]]
    }
}

proc expect_error {name script message} {
    if {![catch {uplevel 1 $script} result]} {
        flunk $name "no error, got '$result'"
    } elseif {[string first $message $result] < 0} {
        flunk $name "expected '$message', got '$result'"
    } else {
        pass $name
    }
}

# Half span of the synthetic tone at its own clock instants
proc tone_half_span {fclk ratio start phase first last} {
    set values {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend values [tone [expr {$start + ($k + $phase) / $fclk}] $fclk $ratio]
    }
    waveform::half_span $values
}

set fclk 25e6
set start 0.64e-6
set thd [expr {10 * log10(1e-4 + 1e-3)}]

if {![file exists [case tone_16.txt]]} {
    puts "test records are missing, run tclsh tests/make_cases.tcl"
}

puts "# library"

# Interpolate a ramp on uneven steps
set seed 777
set times [jittered_grid 0.0 1e-6 13e-9]
set values [lmap time $times {expr {0.3 + 2e5 * $time}}]
set instants {}
for {set k 0} {$k < 50} {incr k} {
    lappend instants [expr {$k * 1e-6 / 49}]
}
set worst 0.0
foreach instant $instants sample [waveform::sample $times $values $instants] {
    set worst [expr {max($worst, abs($sample - (0.3 + 2e5 * $instant)))}]
}
check "sample: ramp on uneven steps is exact" {$worst < 1e-12} {error $worst}

# Interpolate between corners of a triangle
set times {0.0 1e-9 2.5e-9 4e-9}
set values {0.0 1.0 -0.5 0.25}
set samples [waveform::sample $times $values {0.0 0.5e-9 1e-9 1.75e-9 3e-9 4e-9}]
set expected {0.0 0.5 1.0 0.25 -0.25 0.25}
set worst 0.0
foreach sample $samples value $expected {
    set worst [expr {max($worst, abs($sample - $value))}]
}
check "sample: triangle corners and midpoints" {$worst < 1e-12} {got $samples}
expect_error "sample: instant after the record fails" {waveform::sample $times $values {5e-9}} "outside the record"
expect_error "sample: descending instants fail" {waveform::sample $times $values {2e-9 1e-9}} "must ascend"

# Find rising crossings through the mid level
set crossings [waveform::rising_crossings {-1 -1 1 1 -1 -0.5 0.5 1}]
check "crossings: positions between samples" {$crossings eq {1.5 5.5}} {got $crossings}
set crossings [waveform::rising_crossings {-1 -0.05 0.05 -0.05 0.05 1 -1 1}]
check "crossings: noise at the level adds none" {$crossings eq {1.5 6.5}} {got $crossings}

# Take half spans of unequal excursions in both orders
set span [waveform::half_span {0.9 1.2 0.9 0.8}]
check "half span: maximum first" {[close_to $span 0.2 1e-12]} {got $span}
set span [waveform::half_span {0.9 0.8 0.9 1.2}]
check "half span: minimum first" {[close_to $span 0.2 1e-12]} {got $span}

# Measure distortion of exact samples with four harmonics
set sequence {}
set reference {}
for {set n 0} {$n < 128} {incr n} {
    set angle [expr {2 * $pi * $n / 16}]
    lappend sequence [expr {0.9 + 0.3 * sin($angle) + 0.003 * sin(2 * $angle) + 0.3 * pow(10, -1.5) * cos(3 * $angle)
        + 0.3 * pow(10, -2.5) * sin(4 * $angle + 1) + 0.3 * pow(10, -2.25) * sin(5 * $angle + 2)}]
}
set expected [expr {10 * log10(1e-4 + 1e-3 + 1e-5 + pow(10, -4.5))}]
set measured [waveform::thd_dbc $sequence 8]
check "distortion: four harmonics of exact samples" {[close_to $measured $expected 0.01]} {got $measured, expected $expected}
set inverted [lmap value $sequence {expr {1.8 - $value}}]
set measured [waveform::thd_dbc $inverted 8]
check "distortion: inverted sequence" {[close_to $measured $expected 0.01]} {got $measured, expected $expected}
set doubled [lmap value $sequence {expr {2 * $value}}]
set measured [waveform::thd_dbc $doubled 8]
check "distortion: doubled sequence" {[close_to $measured $expected 0.01]} {got $measured, expected $expected}
set offBin {}
for {set n 0} {$n < 128} {incr n} {
    lappend offBin [expr {0.9 + 0.3 * sin(2 * $pi * 8.5 * $n / 128 + 0.4)}]
}
set measured [waveform::thd_dbc $offBin 8]
check "distortion: window holds leakage of a pure tone half a bin off" {$measured < -50} {got $measured dBc}
expect_error "distortion: too few samples" {waveform::thd_dbc [lrange $sequence 0 63] 8} "too few"

# Read single harmonics of the same exact samples
lassign [waveform::harmonics_dbc $sequence 8 {2 3 4 5}] second third fourth fifth
check "harmonics: each level of exact samples" \
    {[close_to $second -40 0.01] && [close_to $third -30 0.01] && [close_to $fourth -50 0.01] && [close_to $fifth -45 0.01]} \
    {got $second $third $fourth $fifth dBc}
lassign [waveform::harmonics_dbc $inverted 8 {2 3}] second third
check "harmonics: inverted sequence" {[close_to $second -40 0.01] && [close_to $third -30 0.01]} {got $second $third dBc}
expect_error "harmonics: too few samples" {waveform::harmonics_dbc [lrange $sequence 0 47] 8 {2 3}} "too few"

# Parse options
set options [waveform::options {--fclk=25e6 --start 1e-6 -v} {fclk required start 0 stop none verbose flag}]
check "options: both value forms and a flag" {[dict get $options fclk] eq "25e6" && [dict get $options start] eq "1e-6" && [dict get $options verbose] && ![dict exists $options stop]} {got $options}
expect_error "options: unknown option fails" {waveform::options {--fclk 1 --clock 2} {fclk required}} "unknown option --clock"
expect_error "options: missing value fails" {waveform::options {--fclk} {fclk required}} "needs a value"

puts "# tone"

set figures16 [expect_figures "tone: ratio 16 with known harmonics" tone \
    [list --file [case tone_16.txt] --fclk $fclk --start $start --cycles 160] \
    [list ratio 16.0 0.0016 thd_dbc $thd 0.3 h2_dbc -40 0.5 h3_dbc -30 0.5 amp02_v [tone_half_span $fclk 16.0 $start 0 32 159] 2e-4]]
expect_figures "tone: ratio 16 with --stop" tone \
    [list --file [case tone_16.txt] --fclk $fclk --start $start --stop 7.0e-6] \
    [list ratio 16.0 0.0016 thd_dbc $thd 0.3]
set figures164 [expect_figures "tone: ratio 16.4 with known harmonics" tone \
    [list --file [case tone_16p4.txt] --fclk $fclk --start $start --cycles 160] \
    [list ratio 16.4 0.00164 thd_dbc $thd 0.3 amp02_v [tone_half_span $fclk 16.4 $start 0 29 159] 2e-4]]
set figuresInverted [expect_figures "tone: inverted tone gives the same figures" tone \
    [list --file [case tone_16p4_inverted.txt] --fclk $fclk --start $start --cycles 160] \
    [list ratio 16.4 0.00164 thd_dbc $thd 0.3 amp02_v [tone_half_span $fclk 16.4 $start 0 29 159] 2e-4]]
if {[llength $figures164] && [llength $figuresInverted]} {
    set ratioShift [expr {abs([dict get $figures164 ratio] - [dict get $figuresInverted ratio])}]
    set thdShift [expr {abs([dict get $figures164 thd_dbc] - [dict get $figuresInverted thd_dbc])}]
    check "tone: inversion moves ratio and distortion by less than the tolerance" \
        {$ratioShift < 0.00164 && $thdShift < 0.3} {ratio moved $ratioShift, distortion $thdShift dB}
}
expect_figures "tone: held steps with a header, vector by name" tone \
    [list --file [case tone_held.txt] --vector v(v02) --fclk $fclk --start $start --phase 0.5 --cycles 160] \
    [list ratio 16.4 0.00164 thd_dbc $thd 0.3 amp02_v [tone_half_span $fclk 16.4 0.0 0 45 175] 2e-6]
expect_figures "tone: held steps, vector by number" tone \
    [list --file [case tone_held.txt] --vector 2 --fclk $fclk --start $start --phase 0.5 --cycles 160] \
    [list ratio 16.4 0.00164 thd_dbc $thd 0.3]
expect_figures "tone: companion vector is a pure tone" tone \
    [list --file [case tone_held.txt] --vector 1 --fclk $fclk --start $start --phase 0.5 --cycles 160] \
    [list ratio 16.4 0.00164 amp02_v 0.6 0.01]

# Read each harmonic, then the same tone with the two swapped
set thdPair [expr {10 * log10(1e-4 + pow(10, -3.3))}]
set figuresH3 [expect_figures "tone: harmonic 2 at -40 and 3 at -33 dBc" tone \
    [list --file [case tone_h2_40_h3_33.txt] --fclk $fclk --start $start --cycles 160] \
    [list ratio 16.4 0.00164 thd_dbc $thdPair 0.3 h2_dbc -40 0.5 h3_dbc -33 0.5]]
set figuresH2 [expect_figures "tone: harmonic 2 at -33 and 3 at -40 dBc" tone \
    [list --file [case tone_h2_33_h3_40.txt] --fclk $fclk --start $start --cycles 160] \
    [list ratio 16.4 0.00164 thd_dbc $thdPair 0.3 h2_dbc -33 0.5 h3_dbc -40 0.5]]
if {[llength $figuresH3] && [llength $figuresH2]} {
    set crossSecond [expr {abs([dict get $figuresH3 h2_dbc] - [dict get $figuresH2 h3_dbc])}]
    set crossThird [expr {abs([dict get $figuresH3 h3_dbc] - [dict get $figuresH2 h2_dbc])}]
    check "tone: swapped harmonics give swapped figures" \
        {$crossSecond < 0.5 && $crossThird < 0.5} {differences $crossSecond and $crossThird dB}
}

set tail [list --fclk $fclk --start $start --cycles 160]
expect_failure "tone: missing file" tone [list --file [case absent.txt] {*}$tail] "does not exist"
expect_failure "tone: empty file" tone [list --file [case empty.txt] {*}$tail] "is empty"
expect_failure "tone: file cut inside a line" tone [list --file [case truncated_midline.txt] {*}$tail] "truncated"
expect_failure "tone: record shorter than the window" tone [list --file [case truncated_short.txt] {*}$tail] "record ends at"
expect_failure "tone: record shorter than three periods" tone [list --file [case truncated_short.txt] --fclk $fclk] "at least 3 are needed"
expect_failure "tone: garbled field" tone [list --file [case garbled.txt] --fclk $fclk] "not a number: '9.1O234567e-01'"
expect_failure "tone: NaN field" tone [list --file [case nan.txt] --fclk $fclk] "not a number: 'nan'"
expect_failure "tone: time going back" tone [list --file [case backwards.txt] --fclk $fclk] "goes back"
expect_failure "tone: flat record has no crossings" tone [list --file [case flat.txt] --fclk $fclk] "no rising crossings"
expect_failure "tone: window too short for eight periods" tone \
    [list --file [case tone_16p4.txt] --fclk $fclk --start $start --cycles 128] "distortion needs 131 samples"
expect_failure "tone: non-numeric clock" tone [list --file [case tone_16.txt] --fclk 25MHz] "must be a number"
expect_failure "tone: missing clock" tone [list --file [case tone_16.txt]] "--fclk is required"
expect_failure "tone: phase of one cycle" tone [list --file [case tone_16.txt] --fclk $fclk --phase 1] "--phase must lie"
expect_failure "tone: absent vector" tone [list --file [case tone_16.txt] --fclk $fclk --vector 2] "holds 1 vector"
expect_failure "tone: unknown option" tone [list --file [case tone_16.txt] --fclk $fclk --cycle 160] "unknown option --cycle"

puts "# amplitude"

expect_figures "amplitude: maximum first" amplitude \
    [list --file [case asym_max_first.txt] --from 0.5e-6 --to 3.5e-6] {amp_mv 200.0 0.001}
expect_figures "amplitude: minimum first" amplitude \
    [list --file [case asym_min_first.txt] --from 0.5e-6 --to 3.5e-6] {amp_mv 200.0 0.001}
expect_figures "amplitude: larger excursion up, maximum first" amplitude \
    [list --file [case asym_max_first.txt] --from 0.5e-6 --to 2e-6] {amp_mv 150.0 0.001}
expect_figures "amplitude: smaller excursion down, minimum first" amplitude \
    [list --file [case asym_min_first.txt] --from 0.5e-6 --to 2e-6] {amp_mv 50.0 0.001}
expect_figures "amplitude: both ends interpolated on a rising edge" amplitude \
    [list --file [case asym_max_first.txt] --from 0.25e-6 --to 0.7e-6] {amp_mv 67.5 0.001}
expect_figures "amplitude: both ends interpolated on a falling edge" amplitude \
    [list --file [case asym_min_first.txt] --from 3.2e-6 --to 3.9e-6] {amp_mv 105.0 0.001}
expect_figures "amplitude: volts under another name" amplitude \
    [list --file [case asym_min_first.txt] --from 0.5e-6 --to 3.5e-6 --unit V --name amp_v] {amp_v 0.2 1e-6}
expect_failure "amplitude: window beyond the record" amplitude \
    [list --file [case asym_max_first.txt] --from 1e-6 --to 5e-6] "outside the record"
expect_failure "amplitude: window reversed" amplitude \
    [list --file [case asym_max_first.txt] --from 2e-6 --to 1e-6] "--to must come after --from"
expect_failure "amplitude: unknown unit" amplitude \
    [list --file [case asym_max_first.txt] --from 1e-6 --to 2e-6 --unit mv] "--unit must be mV or V"
expect_failure "amplitude: file cut inside a line" amplitude \
    [list --file [case truncated_midline.txt] --from 0 --to 1e-6] "truncated"
expect_failure "amplitude: garbled field" amplitude \
    [list --file [case garbled.txt] --from 0 --to 1e-6] "not a number"

puts "# settle"

set enable 1e-6
expect_figures "settle: amplitude still growing at cycle 600" settle \
    [list --file [case startup_under.txt] --fclk $fclk --t0 $enable] {settle_err_pct 10.0 0.001}
expect_figures "settle: amplitude overshooting at cycle 600" settle \
    [list --file [case startup_over.txt] --fclk $fclk --t0 $enable] {settle_err_pct 15.0 0.001}
expect_figures "settle: earlier check inside the first amplitude" settle \
    [list --file [case startup_under.txt] --fclk $fclk --t0 $enable --at 100] {settle_err_pct 10.0 0.001}
expect_figures "settle: check after the step" settle \
    [list --file [case startup_over.txt] --fclk $fclk --t0 $enable --at 616] {settle_err_pct 0.0 0.001}
expect_failure "settle: record too short for the final periods" settle \
    [list --file [case startup_under.txt] --fclk $fclk --t0 $enable --final-periods 20] "are needed"
expect_failure "settle: empty file" settle [list --file [case empty.txt] --fclk $fclk --t0 $enable] "is empty"
expect_failure "settle: NaN field" settle [list --file [case nan.txt] --fclk $fclk --t0 0] "not a number"

puts "# drift"

set slowWindow {--fclk1 2.5e6 --from1 0 --to1 76.8e-6}
set fastWindow {--fclk2 25e6 --from2 76.8e-6 --to2 84.48e-6}
expect_figures "drift: one run, 2.5 MHz then 25 MHz" drift \
    [list --file [case drift.txt] {*}$slowWindow {*}$fastWindow] {drift_pct 1.0 0.005}
expect_figures "drift: segments exchanged gives the negative" drift \
    [list --file [case drift.txt] --fclk1 25e6 --from1 76.8e-6 --to1 84.48e-6 --fclk2 2.5e6 --from2 0 --to2 76.8e-6] \
    {drift_pct -0.990099 0.005}
expect_figures "drift: given ratios" drift {--ratio1 16 --ratio2 16.16} {drift_pct 1.0 1e-4}
expect_figures "drift: given ratios exchanged" drift {--ratio1 16.16 --ratio2 16} {drift_pct -0.990099 1e-4}
expect_figures "drift: two files" drift \
    [list --file1 [case tone_16.txt] --file2 [case tone_16p4.txt] --fclk1 $fclk --from1 $start --to1 7.04e-6 \
        --fclk2 $fclk --from2 $start --to2 7.04e-6] {drift_pct 2.5 0.005}
expect_failure "drift: one ratio alone" drift {--ratio1 16} "give both"
expect_failure "drift: non-numeric ratio" drift {--ratio1 16 --ratio2 sixteen} "must be a number"
expect_failure "drift: flat segment" drift \
    [list --file [case flat.txt] --fclk1 $fclk --from1 0 --to1 1e-6 --fclk2 $fclk --from2 1e-6 --to2 2.56e-6] "no rising crossings"
expect_failure "drift: window beyond the record" drift \
    [list --file [case drift.txt] {*}$slowWindow --fclk2 25e6 --from2 76.8e-6 --to2 90e-6] "before --to2"

puts "# mim_total"

# Write a netlist and a header for the MIM counter into a scratch folder
set mimDir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] mim_total_test_[pid]]
file mkdir $mimDir
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
set models [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
write_file [file join $mimDir header.spice] [join [list \
    ".param mismatch_factor=1 MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1" \
    ".include [file join $models parameters_fet_tt.spice]" \
    ".include [file join $models parameters_res_nom.spice]" \
    ".include [file join $models parameters_cap_nom.spice]" \
    ".include [file join $models models_global.spice]" \
    ".include [file join $models models_capacitors.spice]" ""] "\n"]
write_file [file join $mimDir cells.spice] [join [list \
    ".subckt other a b" "X1 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30" ".ends other" \
    ".subckt array a b" \
    "X1 a b sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5" \
    "X2 a b sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5" \
    "X3 b b sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5" \
    "X4 a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5" \
    "X5 a b sky130_fd_pr__cap_mim_m3_2 w=5 l=5" ".ends array" \
    ".subckt broken a b" "X1 a b sky130_fd_pr__cap_mim_m3_1 l=2" ".ends broken" ""] "\n"]
set ::env(SIGNOFF_NETLIST) [file join $mimDir cells.spice]
set ::env(SIGNOFF_HEADER) [file join $mimDir header.spice]
set ::env(SIGNOFF_DIR) $mimDir

# Three units of 6.25 um2 and one of 25 um2, about 2 fF/um2; the other cell and the m3_2 device must not count
set figures [expect_figures "mim_total: units of two sizes, other cells left out" mim_total array \
    {mim_units 4 0 mim_total_pf 0.0875 0.012}]
expect_failure "mim_total: absent cell" mim_total nothing "no subcircuit nothing"
expect_failure "mim_total: device without w" mim_total broken "no w or l"
unset ::env(SIGNOFF_HEADER)
expect_failure "mim_total: header not given" mim_total array "SIGNOFF_HEADER is not set"
file delete -force $mimDir


puts "# sampled"
expect_figures "sampled: largest error negative and last" sampled \
    [list --tran [case sampled_neg_last.txt]] {sampled_err_mv 4.5 0.001 sampled_worst_mv -4.5 0.001 sampled_mean_mv -0.125 0.001 sampled_count 40 0}
expect_figures "sampled: largest error positive and last" sampled \
    [list --tran [case sampled_pos_last.txt]] {sampled_err_mv 4.5 0.001 sampled_worst_mv 4.5 0.001 sampled_mean_mv 0.125 0.001 sampled_count 40 0}
expect_failure "sampled: too few sampling edges" sampled \
    [list --tran [case sampled_short.txt]] "10 sampling edges, 32 are needed"
expect_failure "sampled: no clock" sampled \
    [list --tran [case sampled_no_clock.txt]] "no clock in the record"
expect_failure "sampled: truncated record" sampled \
    [list --tran [case truncated_midline.txt]] "truncated"

puts "# coeff"
set known {a_eff 0.47 0.0005 b_eff 0.376 0.0005 p4_pct 3.0 0.01 p3_pct 9.0 0.01 hold1_pct 2.0 0.01 hold2_pct -1.0 0.01
    hold1_mv 1.0 0.01 hold2_mv -2.0 0.01 clip_high_mv 300.0 0.01 clip_low_mv 260.0 0.01}
expect_figures "coeff: known coefficients, strays and clip levels" coeff \
    [list --file [case coeff_known.txt]] $known
expect_figures "coeff: strays of the other sign" coeff \
    [list --file [case coeff_negative.txt]] {a_eff 0.47 0.0005 b_eff 0.376 0.0005 p4_pct -1.5 0.01 p3_pct -2.0 0.01}
expect_figures "coeff: phase ends taken from the early lines" coeff \
    [list --early --file [case coeff_early.txt]] [concat $known {hold1_cross_pct -0.4 0.01 hold2_cross_pct 0.6 0.01}]
expect_figures "coeff: no cross steps in a record without them" coeff \
    [list --file [case coeff_known.txt]] {hold1_cross_pct 0.0 0.01 hold2_cross_pct 0.0 0.01}
expect_failure "coeff: early lines missing" coeff [list --early --file [case coeff_known.txt]] "no vector named 'v(p1e)'"
expect_failure "coeff: too few transfers" coeff [list --file [case coeff_short.txt]] "8 are needed"
expect_failure "coeff: node 2 missing" coeff [list --file [case coeff_no_node2.txt]] "no vector named 'n2'"
expect_failure "coeff: record of another bench" coeff [list --file [case tone_held.txt]] "no vector named"
expect_failure "coeff: truncated record" coeff [list --file [case truncated_midline.txt]] "truncated"
expect_failure "coeff: garbled field" coeff [list --file [case coeff_garbled.txt]] "not a number: '9.5OOOOOOOOe-01'"
expect_failure "coeff: missing file" coeff [list --file [case absent.txt]] "does not exist"
expect_figures "coeff: growth of the fitted linear loop" coeff \
    [list --file [case coeff_known.txt]] {gain1 1.0 0.0001 gain2 1.0 0.0001 loop_growth_pct 3.3699 0.001 loop_ratio 15.4392 0.001 loop_period_growth_pct 66.814 0.01}
puts "# growth"
expect_figures "growth: rising tone" growth \
    [list --file [case growth_rising.txt]] {growth_pct 10.0 0.01 loop_ratio 16.0 0.001 envelope_periods 6 0}
expect_figures "growth: falling tone" growth \
    [list --file [case growth_falling.txt]] {growth_pct -11.0 0.01 loop_ratio 16.0 0.001}
expect_failure "growth: too few cycles" growth [list --file [case growth_short.txt]] "48 are needed"
expect_failure "growth: v02 still" growth [list --file [case growth_flat.txt]] "do not separate"
expect_failure "growth: garbled field" growth [list --file [case growth_garbled.txt]] "not a number: '9.5OOOOOOOOe-01'"
expect_failure "growth: record of another bench" growth [list --file [case tone_held.txt]] "no vector named"
expect_failure "growth: missing file" growth [list --file [case absent.txt]] "does not exist"
puts "# decisions"
set columns {--clock 1 --plus 2 --minus 3 --decision 4}
expect_figures "decisions: trip of a rising staircase" decisions \
    [list --file [case decisions_rising.txt] {*}$columns --trip] {decision_offset_mv 2.25 0.001 decision_errors 0 0 decision_count 40 0}
expect_figures "decisions: trip of a falling staircase" decisions \
    [list --file [case decisions_falling.txt] {*}$columns --trip --name path] {path_offset_mv 2.25 0.001 path_errors 0 0 path_count 40 0}
expect_figures "decisions: swapped inputs disagree" decisions \
    [list --file [case decisions_rising.txt] --clock 1 --plus 3 --minus 2 --decision 4] {decision_errors 35 0}
expect_figures "decisions: wrong high first" decisions \
    [list --file [case decisions_wrong_high_first.txt] {*}$columns --margin 1] {decision_errors 2 0 decision_count 10 0}
expect_figures "decisions: wrong low first" decisions \
    [list --file [case decisions_wrong_low_first.txt] {*}$columns --margin 1] {decision_errors 2 0 decision_count 10 0}
expect_figures "decisions: no margin counts the small input" decisions \
    [list --file [case decisions_wrong_low_first.txt] {*}$columns] {decision_errors 3 0}
expect_figures "decisions: skipped strobes" decisions \
    [list --file [case decisions_wrong_low_first.txt] {*}$columns --margin 1 --skip 3 --min-decisions 5] {decision_errors 1 0 decision_count 7 0}
expect_failure "decisions: no trip in the record" decisions \
    [list --file [case decisions_flat.txt] {*}$columns --trip] "trip level lies outside the record"
expect_failure "decisions: no clock" decisions \
    [list --file [case decisions_no_clock.txt] {*}$columns] "no strobe in the record"
expect_failure "decisions: too few strobes" decisions \
    [list --file [case decisions_wrong_low_first.txt] {*}$columns --min-decisions 20] "10 complete strobes, 20 are needed"
expect_failure "decisions: garbled record" decisions \
    [list --file [case garbled.txt] {*}$columns] "not a number"
expect_failure "decisions: truncated record" decisions \
    [list --file [case truncated_midline.txt] {*}$columns] "truncated"

puts "# netlist_of"

# Write one run folder with the extracted core and one with the schematic
set netlistDir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] netlist_of_test_[pid]]
file mkdir [file join $netlistDir extracted] [file join $netlistDir schematic] [file join $netlistDir empty]
write_file [file join $netlistDir extracted cells.spice] "* The cells of bench tone\n* osc_core, extracted by Magic\n.subckt osc_core a b\n.ends\n"
write_file [file join $netlistDir schematic cells.spice] "* The cells of bench tone\n.subckt osc_core a b\n.ends\n"
check "netlist_of: extracted core" {[waveform::netlist_of [file join $netlistDir extracted]] eq "extracted core"} "read the extracted folder as the schematic"
check "netlist_of: schematic" {[waveform::netlist_of [file join $netlistDir schematic]] eq "schematic"} "read the schematic folder as extracted"
expect_error "netlist_of: no cells.spice" {waveform::netlist_of [file join $netlistDir empty]} "no cells.spice"
file delete -force $netlistDir

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
