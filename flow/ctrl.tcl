# hometone_ctrl through the stock flow

set root  [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build flow]
set results [file join $build results sky130hd hometone_ctrl base]
set cores 2

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Kit and flow locations
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}

# Slow and fast corners, as in config.mk
set libdir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners [list \
    slow [file join $libdir sky130_fd_sc_hd__ss_n40C_1v60.lib] \
    fast [file join $libdir sky130_fd_sc_hd__ff_n40C_1v95.lib]]

# Start clean, with a HOME of the run's own so that nothing outside build/ is read
file delete -force $build
file mkdir [file join $build home]
set ::env(HOME) [file join $build home]
cd $root

# Run the stages one at a time, each with its own log
foreach stage {synth floorplan place cts route finish} {
    puts "flow: $stage"
    flush stdout
    set log [file join $build make_$stage.log]
    set status [catch {
        exec make -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$build NUM_CORES=$cores $stage >& $log
    }]
    if {$status} {
        fail "$stage failed, see $log"
    }
}

# Count detailed-route violations from the router's last pass and its report
set logs [file join $build logs sky130hd hometone_ctrl base]
set reports [file join $build reports sky130hd hometone_ctrl base]
set route_log [file join $logs 5_2_route.log]
set drc_report [file join $reports 5_route_drc.rpt]
foreach file [list $route_log $drc_report] {
    if {![file exists $file]} {
        fail "no $file"
    }
}
set handle [open $route_log]
set text [read $handle]
close $handle
set counts [regexp -all -inline -line {Number of violations = ([0-9]+)\.} $text]
if {[llength $counts] == 0} {
    fail "no violation count in $route_log"
}
set violations [lindex $counts end]
set handle [open $drc_report]
set listed [regexp -all -line {^violation type:} [read $handle]]
close $handle
if {$listed != $violations} {
    fail "router counts $violations violations, its report lists $listed"
}
puts "route_violations = $violations"

# Logic cells, without fill and tap cells, from the flow's final report
set handle [open [file join $logs 6_report.log]]
set text [read $handle]
close $handle
if {![regexp -line {^\s*Total\s+([0-9]+)\s+([0-9.]+)} $text -> total total_area]} {
    fail "no cell usage in 6_report.log"
}
set cells $total
set area $total_area
foreach kind {Fill Tap} {
    if {[regexp -line "^\\s*$kind cell\\s+(\[0-9\]+)\\s+(\[0-9.\]+)" $text -> count kind_area]} {
        set cells [expr {$cells - $count}]
        set area [expr {$area - $kind_area}]
    }
}
puts [format "flow: %d logic cells, %.1f um^2 of them" $cells $area]

# Time the routed design with one corner loaded at a time, on the flow's extracted parasitics
foreach file {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $file]]} {
        fail "no $file in $results"
    }
}
foreach {corner lib} $corners {
    set script [file join $build sta_$corner.tcl]
    set report [file join $build sta_$corner.rpt]
    set handle [open $script w]
    puts $handle [join [list \
        "read_liberty $lib" \
        "read_db [file join $results 6_final.odb]" \
        "read_sdc [file join $root flow ctrl.sdc]" \
        "set_propagated_clock \[all_clocks\]" \
        "read_spef [file join $results 6_final.spef]" \
        "check_setup -verbose" \
        "report_checks -path_delay max -format full_clock_expanded -digits 3" \
        "report_checks -path_delay min -format full_clock_expanded -digits 3" \
        "puts \"setup_slack = \[format %.3f \[sta::worst_slack -max\]\]\"" \
        "puts \"hold_slack = \[format %.3f \[sta::worst_slack -min\]\]\"" \
        "report_design_area" \
        "puts \"die_area = \[ord::get_die_area\]\""] "\n"]
    close $handle

    if {[catch {exec openroad -no_init -exit -threads $cores $script >& $report}]} {
        fail "timing at $corner failed, see $report"
    }
    set handle [open $report]
    set text [read $handle]
    close $handle
    if {![regexp -line {^setup_slack = (-?[0-9.]+)$} $text -> setup]
        || ![regexp -line {^hold_slack = (-?[0-9.]+)$} $text -> hold]} {
        fail "no slack in $report"
    }
    regexp -line {^die_area = (.*)$} $text -> die

    # The figure is the worse of setup and hold, printed once for each corner: slow, then fast
    puts "flow: $corner setup $setup ns, hold $hold ns"
    puts "slack_ns = [expr {min($setup, $hold)}]"
}

if {[info exists die]} {
    lassign $die left bottom right top
    puts [format "flow: die %.1f by %.1f um" [expr {$right - $left}] [expr {$top - $bottom}]]
}
