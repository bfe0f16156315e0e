#!/usr/bin/env tclsh
# Model parameter reader tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set build [file join $root build tests]
file mkdir $build
set passed 0
set failed 0

# Compile the reader's testbench once
set binary [file join $build model_params.vvp]
exec iverilog -g2012 -Wall -s model_params -o $binary [file join $here model_params.sv] \
    [file join $root model hometone_model.sv] [file join $root rtl hometone_ctrl.sv]

# Runs the testbench on one file and returns {status output}
proc load {path} {
    global binary
    set status [catch {exec vvp -n $binary +model_params=$path 2>@1} output]
    list $status $output
}

proc check {name path message} {
    global passed failed
    lassign [load $path] status output
    if {$message eq ""} {
        set good [expr {!$status && [string match "*model_params: a *" $output]}]
    } else {
        set good [expr {$status && [string first $message $output] >= 0}]
    }
    if {$good} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name: [string trim $output]"
    }
}

puts "# model parameters"
set cases [file join $here cases]
check "model: the committed tt file loads" [file join $root model params tt.txt] ""
check "model: a missing parameter stops" [file join $cases params_missing.txt] "gives no p3"
check "model: an unknown parameter stops" [file join $cases params_unknown.txt] "unknown parameter p5"
check "model: an unparsed value stops" [file join $cases params_unparsed.txt] "does not read as a name and one number"
check "model: a trailing field stops" [file join $cases params_trailing.txt] "does not read as a name and one number"
check "model: a parameter given twice stops" [file join $cases params_twice.txt] "a given twice"
check "model: a short file stops" [file join $cases params_short.txt] "gives no"
check "model: a missing file stops" [file join $cases absent.txt] "cannot open parameter file"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
