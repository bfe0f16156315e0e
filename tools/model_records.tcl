#!/usr/bin/env tclsh
# Long records on the real-number model

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# Runs the model once and returns the path of its record
proc run_model {vvp parameters folder name fclk cycles voff} {
    set record [file join $folder $name.txt]
    if {[catch {exec vvp -n $vvp +model_params=$parameters +fclk=$fclk +cycles=$cycles \
            +voff=$voff +record=$record 2>@1} message]} {
        waveform::fail "vvp failed on $name: $message"
    }
    return $record
}

proc column {record name} {
    lindex [waveform::read $record $name] 1
}

waveform::main model_records {
    set options [waveform::options $argv {
        runs required out required fclk 25e6
    }]
    set runs [dict get $options runs]
    set out [dict get $options out]
    set fclk [waveform::number $options fclk positive]
    file mkdir $out

    # Parameter files of the model bench, one a corner
    set files [lsort [glob -nocomplain [file join $runs * spec model * model_params.txt]]]
    set corners {}
    foreach path $files {
        set corner [file tail [file dirname $path]]
        if {[regexp {^(tt|ss_cold|ff_hot)$} $corner]} {
            dict set corners $corner $path
        }
    }
    if {[dict size $corners] == 0} {
        waveform::fail "no model_params.txt under $runs (run make model-params first)"
    }

    # Compile the model
    set vvp [file join $out model.vvp]
    set sources [list [file join $root model hometone_model.sv] [file join $root model hometone_model_tb.sv] \
        [file join $root rtl hometone_ctrl.sv]]
    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} message]} {
        waveform::fail "iverilog failed: $message"
    }

    set report [open [file join $out records.txt] w]
    set failures 0
    dict for {corner parameters} $corners {
        set folder [file join $out $corner]
        file mkdir $folder
        puts stderr "model_records: $corner from $parameters"

        # Calibration over the comparison offset, 1 mV steps
        set low Inf
        set high -Inf
        for {set step -12} {$step <= 12} {incr step} {
            set voff [expr {$step / 1000.0}]
            set record [run_model $vvp $parameters $folder voff_$step $fclk 340 $voff]
            set out_values [column $record out]
            set done [column $record done]
            set codes [column $record code]
            set after [lsearch -exact -real $done 1.0]
            if {$after < 0 || $after + 128 > [llength $out_values]} {
                waveform::fail "$corner, voff $step mV: the search did not end in time"
            }
            set amplitude [expr {1000.0 * [waveform::half_span [lrange $out_values $after [expr {$after + 127}]]]}]
            set precal [expr {1000.0 * [waveform::half_span [lrange $out_values 48 63]]}]
            set code [expr {int([lindex $codes $after])}]
            set verdict [expr {$amplitude >= 225.0 && $amplitude <= 275.0 ? "met" : "missed"}]
            if {$verdict eq "missed"} {
                incr failures
            }
            set low [expr {min($low, $amplitude)}]
            set high [expr {max($high, $amplitude)}]
            puts $report [format "calib %-8s voff_mv %4d code %2d amp_mv %7.2f precal_mv %7.2f %s" \
                $corner $step $code $amplitude $precal $verdict]
        }
        puts $report [format "calib %-8s range %.2f to %.2f mV" $corner $low $high]

        # Long record: start-up, 64-period spectrum and the model's speed
        set cycles [expr {200 + 64 * 17}]
        set begin [clock milliseconds]
        set record [run_model $vvp $parameters $folder long $fclk $cycles 0.0]
        set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
        set long [waveform::tool_figures [list [file join $root tools tone.tcl] --file $record --vector v02 --fclk $fclk \
            --phase 0.45 --start [expr {200.0 / $fclk}] --periods 64]]
        set short [waveform::tool_figures [list [file join $root tools tone.tcl] --file $record --vector v02 --fclk $fclk \
            --phase 0.45 --start [expr {64.0 / $fclk}] --cycles 136]]
        set settle [waveform::tool_figures [list [file join $root tools settle.tcl] --file $record --vector v02 --fclk $fclk \
            --t0 [expr {2.5 / $fclk}] --phase 0.45 --final-periods 2 --stop [expr {730.5 / $fclk}]]]
        puts $report [format "long %-8s ratio_64_200 %.5f ratio_200_end %.5f thd_8_dbc %.3f thd_64_dbc %.3f amp02_mv %.2f s_per_cycle %.3g" \
            $corner [dict get $short ratio] [dict get $long ratio] [dict get $short thd_dbc] \
            [dict get $long thd_dbc] [expr {1000.0 * [dict get $long amp02_v]}] [expr {$seconds / $cycles}]]
        puts $report [format "startup %-8s settle_err_pct %s" $corner [dict get $settle settle_err_pct]]

        # Start-up envelope, half the span of v02 over each tone period from enable
        set v02 [column $record v02]
        set envelope {}
        foreach period {0 1 2 3 4 5 6 8 10 15 20 30 37} {
            set first [expr {3 + 16 * $period}]
            lappend envelope [format "%d:%.1f" $period [expr {1000.0 * [waveform::half_span [lrange $v02 $first [expr {$first + 15}]]]}]]
        }
        puts $report "envelope $corner $envelope"
    }

    # Ratio against the clock, from the model bench runs at other clocks
    foreach log [lsort [glob -nocomplain [file join $runs * spec model * command.log]]] {
        set run [file tail [file dirname $log]]
        if {![regexp {fclk_([0-9.e+]+)} $run -> clock]} {
            continue
        }
        set text [waveform::read_text $log]
        set line "clock $run"
        foreach name {model_ratio transistor_ratio model_err_pct model_thd_dbc transistor_thd_dbc transistor_s_per_cycle} {
            if {[regexp "$name = (\\S+)" $text -> value]} {
                append line " $name $value"
            }
        }
        puts $report $line
    }
    close $report
    puts [waveform::read_text [file join $out records.txt]]
    waveform::report [list calib_misses %d $failures]
}
