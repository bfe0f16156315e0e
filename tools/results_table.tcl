#!/usr/bin/env tclsh
# Results table with netlists

# The sign-off table labels every row "on the schematic", so each row's
# status is rewritten with the netlist that its bench's runs hold.

proc fail {message} {
    puts stderr "results_table: $message"
    exit 1
}

set dir [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff/hometone"}]

# map each row's text to its bench
set bench_of [dict create]
set name_of [dict create]
foreach config {signoff/hometone.limits.toml signoff/hometone.toml} {
    if {![file exists $config]} {
        fail "no configuration $config"
    }
    set channel [open $config]
    set lines [split [read $channel] "\n"]
    close $channel
    set entries {}
    set current {}
    foreach line $lines {
        if {[regexp {^\[\[(\w+)\]\]} $line -> table]} {
            if {[dict size $current] > 0} {
                lappend entries $current
            }
            set current [dict create table $table]
        } elseif {[regexp {^\[} $line]} {
            if {[dict size $current] > 0} {
                lappend entries $current
            }
            set current {}
        } elseif {[dict size $current] > 0
                  && [regexp {^(name|figure|about)\s*=\s*"(.*)"\s*$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {[dict size $current] > 0} {
        lappend entries $current
    }
    foreach entry $entries {
        if {[dict get $entry table] ne "spec"} {
            continue
        }
        if {![dict exists $entry name] || ![dict exists $entry figure]} {
            fail "$config has a \[\[spec\]\] entry without a name or figure"
        }
        set bench [lindex [split [dict get $entry figure] .] 0]
        set label [expr {[dict exists $entry about] ? [dict get $entry about] : [dict get $entry name]}]
        if {[dict exists $bench_of $label] && [dict get $bench_of $label] ne $bench} {
            fail "rows of benches [dict get $bench_of $label] and $bench share the text \"$label\""
        }
        dict set bench_of $label $bench
        dict set name_of $label [dict get $entry name]
    }
}

# name the netlist of a bench's runs
proc netlist {dir bench} {
    switch -- $bench {
        logic { return "the RTL" }
        flow { return "the routed layout" }
    }
    set runs [glob -nocomplain -type d [file join $dir spec $bench *]]
    if {[llength $runs] == 0} {
        fail "no run folder for bench $bench under $dir/spec"
    }
    set kinds {}
    foreach run $runs {
        set cells [file join $run cells.spice]
        if {![file exists $cells]} {
            fail "no cells.spice in $run"
        }
        set channel [open $cells]
        set text [read $channel]
        close $channel
        set deck_text ""
        foreach deck [glob -nocomplain [file join $run *.sp]] {
            set channel [open $deck]
            append deck_text [read $channel]
            close $channel
        }
        if {[string match "*osc_core, extracted by Magic*" $text]
            && ![regexp -nocase {\mosc_core_sch\M} $deck_text]} {
            lappend kinds extracted
        } else {
            lappend kinds schematic
        }
    }
    set kinds [lsort -unique $kinds]
    if {[llength $kinds] > 1} {
        fail "the runs of bench $bench disagree on the netlist"
    }
    set label [expr {$kinds eq "extracted" ? "the extracted core" : "the schematic"}]
    if {$bench eq "model"} {
        set label "the model and [string range $label 4 end]"
    }
    return $label
}

set table [file join $dir spec table.md]
if {![file exists $table]} {
    fail "no table at $table"
}
set channel [open $table]
set lines [split [string trimright [read $channel] "\n"] "\n"]
close $channel
set labels [dict create]
set count 0
foreach line $lines {
    if {![string match "|*" $line]} {
        fail "unparsed line in $table: $line"
    }
    set cells [lrange [split $line |] 1 end-1]
    if {$count < 2} {
        puts $line
        incr count
        continue
    }
    set row [string trim [lindex $cells 0]]
    if {![dict exists $bench_of $row]} {
        fail "row \"$row\" of $table matches no \[\[spec\]\] entry"
    }
    set bench [dict get $bench_of $row]
    if {![dict exists $labels $bench]} {
        dict set labels $bench [netlist $dir $bench]
    }
    set status [string trim [lindex $cells end]]
    set on "on [dict get $labels $bench]"

    # the gain table is measured on the attenuator's own netlist
    if {[dict get $name_of $row] eq "atten_step"} {
        set on "on the schematic"
    }
    if {![regsub {on the schematic} $status $on status]
        && ![regsub {^(met|missed|measured)\M} $status "\\1 $on" status]} {
        fail "status \"$status\" of row \"$row\" is not understood"
    }
    puts "|[join [lreplace $cells end end " $status "] |]|"
    incr count
}
