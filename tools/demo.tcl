#!/usr/bin/env tclsh
# Whole-circuit demonstration run

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

set out build/demo
puts "demo: the whole circuit at tt, 25 MHz: enable, the search, the steady tone"
puts "demo: three runs in parallel (the search with the comparison offset at -12 and +12 mV, the tone),"
puts "demo: about 10 to 15 minutes; logs and decks in $out/spec"

# Run the search and the tone
set status [catch {
    exec signoff sim signoff/hometone.toml calib tone --corner tt --at fclk=25e6 \
        -j 3 --out $out >@ stdout 2>@ stderr
} message]

# Print the figures that the runs left, and fail only where none came out
set values [file join $out spec values.csv]
if {![file exists $values]} {
    puts stderr "demo: no figures in $values: $message"
    exit 1
}
set handle [open $values]
gets $handle
set benches {}
while {[gets $handle line] >= 0} {
    lassign [split $line ,] row where value unit netlist
    if {$value eq ""} {
        puts stderr "demo: row $row has no figure"
        exit 1
    }
    dict set benches $row "$value $unit at $where"
}
close $handle

# Name the netlist of each figure from its own run's cells.spice, since the
# sign-off command's table calls every row schematic
foreach {row bench} {amplitude calib power calib tone_ratio tone thd tone} {
    if {![dict exists $benches $row]} {
        puts stderr "demo: row $row has no figure"
        exit 1
    }
    set folders [glob -nocomplain -type d [file join $out spec $bench *]]
    if {$folders eq ""} {
        puts stderr "demo: no run folder of bench $bench"
        exit 1
    }
    set netlists [lsort -unique [lmap folder $folders {waveform::netlist_of $folder}]]
    puts "demo: $row = [dict get $benches $row] ([join $netlists {, }])"
}
if {$status} {
    puts "demo: some rows above are missed; they stand in signoff/pending. A demo is not a sign-off."
}
