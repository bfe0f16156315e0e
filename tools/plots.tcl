#!/usr/bin/env tclsh
# Datasheet plots
#
# Generates the committed doc/plots/*.png and doc/plots/README.rst from one
# sign-off run's folder (make plots).

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set corners {tt ss_cold ff_hot}
set colours {tt #1f5fa8 ss_cold #2a8a3a ff_hot #c0392b}
set sources {}

# Run folders and their facts

proc bench_folder {run bench name} {
    set folder [file join $run spec $bench $name]
    if {![file isdirectory $folder]} {
        waveform::fail "no run folder '$folder'"
    }
    return $folder
}

proc figures_of {path} {
    if {![file exists $path]} {
        waveform::fail "no file '$path'"
    }
    set channel [open $path r]
    set figures {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]
                && [waveform::is_number $value]} {
            dict lappend figures $name [expr {double($value)}]
        }
    }
    close $channel
    return $figures
}

proc figure {figures name path} {
    if {![dict exists $figures $name]} {
        waveform::fail "no figure '$name' in '$path'"
    }
    lindex [dict get $figures $name] 0
}

# Takes the last .param value of a name in a deck, and an expression of the
# form {k/fclk} or {k*tc} as k clock periods.
proc deck_param {folder name} {
    set channel [open [file join $folder run.sp] r]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline "(?:^|\\s)$name=(\\S+)" $text]
    if {[llength $found] == 0} {
        waveform::fail "no parameter '$name' in [file join $folder run.sp]"
    }
    return [lindex $found end]
}

proc clock_of {folder} {
    set value [deck_param $folder fclk]
    if {![waveform::is_number $value]} {
        waveform::fail "clock '$value' in [file join $folder run.sp] is not a number"
    }
    expr {double($value)}
}

proc enable_cycles {folder} {
    set value [deck_param $folder ten]
    if {![regexp {^\{([0-9.]+)\s*[/*]\s*(fclk|tc)\}$} $value -> cycles]} {
        waveform::fail "cannot read the enable time '$value' in [file join $folder run.sp]"
    }
    expr {double($cycles)}
}

# Post-processing command of a run, as the sign-off command recorded it
proc post_command {folder tool} {
    set channel [open [file join $folder post.log.cmd] r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp "tclsh tools/$tool.tcl (\[^'\]*)" $line -> arguments]} {
            return [string map [list {$SIGNOFF_DIR} $folder] [string trim $arguments]]
        }
    }
    waveform::fail "no $tool.tcl command in [file join $folder post.log.cmd]"
}

proc option_of {arguments name default} {
    set index [lsearch -exact $arguments --$name]
    if {$index < 0} {
        return $default
    }
    lindex $arguments $index+1
}

# Runs a measurement tool with --verbose and returns its notes
proc tool_notes {tool arguments} {
    global root
    if {[catch {exec tclsh [file join $root tools $tool.tcl] {*}$arguments --verbose 2>@1} output]} {
        waveform::fail "tools/$tool.tcl failed: $output"
    }
    return $output
}

# Output

proc write_data {name rows} {
    global work
    set path [file join $work $name.dat]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc gnuplot {name script} {
    global work outdir
    set png [file join $outdir $name.png]
    set path [file join $work $name.gp]
    set channel [open $path w]
    puts $channel "set terminal pngcairo size 640,400 font 'DejaVu Sans,9' noenhanced"
    puts $channel "set output '$png'"
    puts $channel $script
    close $channel
    if {[catch {exec gnuplot $path 2>@1} output]} {
        waveform::fail "gnuplot failed on $name: $output"
    }
    puts "plots: wrote $png ([file size $png] bytes)"
}

proc title {what folder} {
    global runName
    return "$what\\n$runName, [waveform::netlist_of $folder]"
}

proc source_of {png text folder} {
    global sources
    lappend sources $png $text [waveform::netlist_of $folder]
}

proc where {folder} {
    global run
    string range $folder [string length $run]+1 end
}

# Tone at the load after the search, and v02 of the tone bench

proc plot_tone {run calibName} {
    set folder [bench_folder $run calib $calibName]
    set fclk [clock_of $folder]
    set tc [expr {1.0 / $fclk}]
    set log [file join $folder run.log]
    set tdone [figure [figures_of $log] tdone $log]

    # Take three tone periods from four cycles after done
    set from [expr {$tdone + 4 * $tc}]
    set to [expr {$from + 48 * $tc}]
    set path [file join $folder decisions.txt]
    lassign [waveform::read $path 2] times out
    lassign [waveform::read $path 3] - rep
    set rows {}
    foreach time $times o $out r $rep {
        if {$time >= $from && $time <= $to} {
            lappend rows [list [format %.4f [expr {($time - $from) / $tc}]] \
                [format %.2f [expr {1000 * $o}]] [format %.2f [expr {1000 * $r}]]]
        }
    }
    if {[llength $rows] < 10} {
        waveform::fail "decisions.txt of $calibName holds no record after the search"
    }
    set load [write_data tone_load $rows]

    # Take the last three periods of the tone bench at 25 MHz, tt
    set tone [bench_folder $run tone tt_fclk_25000000.0]
    set toneClock [clock_of $tone]
    lassign [waveform::read [file join $tone v02.txt] 1] times v02
    set end [lindex $times end]
    set start [expr {$end - 48.0 / $toneClock}]
    set rows {}
    foreach time $times value $v02 {
        if {$time >= $start} {
            lappend rows [list [format %.4f [expr {($time - $start) * $toneClock}]] [format %.2f [expr {1000 * $value}]]]
        }
    }
    set v02Data [write_data tone_v02 $rows]

    gnuplot tone [subst {
set multiplot layout 2,1 title "[title {Tone after the search, tt, 25 MHz} $folder]"
set grid
set xrange \[0:48\]
set ylabel "mV"
set key top center horizontal
set offsets 0, 0, graph 0.25, 0
set title "load (out) and replica (rep), calib [string map {_voff_ { voff=}} $calibName] V, from cycle [format %.1f [expr {$from / $tc - [enable_cycles $folder]}]] after enable" offset 0,-0.6
plot '$load' using 1:2 with lines lw 1.2 lc rgb '#1f5fa8' title 'out', \
     '' using 1:3 with lines lw 1.2 dt 2 lc rgb '#c0392b' title 'rep'
set xlabel "clock cycles"
set title "v02, tone bench (search running), [waveform::netlist_of $tone], cycles [format %.1f [expr {$start * $toneClock - [enable_cycles $tone]}]] to [format %.1f [expr {$end * $toneClock - [enable_cycles $tone]}]] after enable" offset 0,-0.6
plot '$v02Data' using 1:2 with lines lw 1 lc rgb '#2a8a3a' title 'v02'
unset multiplot
}]
    source_of tone.png "calib bench, \`\`[where $folder]\`\` (out, rep), and tone bench, \`\`[where $tone]\`\` (v02)" $folder
}

# Sampled spectrum of v02 as the THD row takes it

proc plot_spectrum {run} {
    set folder [bench_folder $run tone tt_fclk_25000000.0]
    set fclk [clock_of $folder]
    set arguments [post_command $folder tone]
    set phase [option_of $arguments phase 0]
    set periods [option_of $arguments periods 8]
    set figures [figures_of [file join $folder post.log]]
    set thd [figure $figures thd_dbc [file join $folder post.log]]

    # Sample once a clock and keep the last eight periods
    lassign [waveform::read [file join $folder v02.txt] 1] times values
    set start [lindex $times 0]
    set count [waveform::cycles_between $fclk $start [lindex $times end] $phase]
    set samples [waveform::clock_samples $times $values $fclk $start $phase $count]
    set ratio [waveform::ratio $samples]
    set length [expr {round($periods * $ratio)}]
    set tail [lrange $samples end-[expr {$length - 1}] end]

    # Remove the mean and apply a periodic Hann window
    set windowed [waveform::hann $tail]

    # Scale every bin to the fundamental's
    set fundamental [waveform::bin_power $windowed $periods]
    set rows {}
    for {set bin 1} {$bin <= $length / 2} {incr bin} {
        set power [waveform::bin_power $windowed $bin]
        set level [expr {$power > 0 ? 10.0 * log10($power / $fundamental) : -200.0}]
        if {$level < -120} {
            set level -120
        }
        lappend rows [list [format %.4f [expr {double($bin) / $periods}]] [format %.2f $level]]
    }
    set data [write_data spectrum $rows]

    gnuplot spectrum [subst {
set title "[title "Spectrum of v02, tt, 25 MHz, $length clock samples, Hann window, THD [format %.1f $thd] dBc" $folder]"
set grid
set xlabel "frequency / tone frequency (the record is sampled once a clock, so it ends at 8)"
set ylabel "dB against the tone"
set xrange \[0:[expr {$length / 2.0 / $periods}]\]
set yrange \[-110:5\]
set xtics 1
set key off
plot '$data' using 1:2 with impulses lw 2 lc rgb '#1f5fa8', \
     '' using 1:(\$1 >= 1.9 && \$1 <= 5.1 && abs(\$1 - floor(\$1 + 0.5)) < 0.01 ? \$2 : 1/0) with points pt 7 ps 0.8 lc rgb '#c0392b'
}]
    source_of spectrum.png "tone bench, \`\`[where $folder]\`\` (v02)" $folder
}

# Ratio over the clock at three corners

proc plot_ratio {run} {
    global corners colours
    set plots {}
    set folders {}
    foreach corner $corners {
        set rows {}
        foreach clock {2500000.0 25000000.0 40000000.0} {
            set folder [bench_folder $run tone ${corner}_fclk_$clock]
            set log [file join $folder post.log]
            lappend rows [list [expr {$clock / 1e6}] [figure [figures_of $log] ratio $log]]
            lappend folders $folder
        }
        set data [write_data ratio_$corner $rows]
        lappend plots "'$data' using 1:2 with linespoints lw 1.5 pt 7 lc rgb '[dict get $colours $corner]' title '$corner'"
    }
    lappend plots "15.84 with lines dt 2 lc rgb 'black' title '1% limits'" "16.16 with lines dt 2 lc rgb 'black' notitle"

    gnuplot ratio [subst {
set title "[title "Clock-to-tone ratio over the clock (tone bench, 40 MHz is the stretch row)" [lindex $folders 0]]"
set grid
set logscale x
set xlabel "clock, MHz"
set ylabel "f_clk / f_tone"
set xrange \[2:50\]
set xtics (2.5, 5, 10, 25, 40)
set yrange \[15.6:16.45\]
set key left top
plot [join $plots {, }]
}]
    source_of ratio.png "tone bench, \`\`spec/tone/CORNER_fclk_CLOCK\`\` for tt, ss_cold and ff_hot at 2.5, 25 and 40 MHz (post.log)" [lindex $folders 0]
}

# Search trace from the calib bench's decisions

proc plot_search {run calibName} {
    set folder [bench_folder $run calib $calibName]
    set fclk [clock_of $folder]
    set tc [expr {1.0 / $fclk}]
    set enable [enable_cycles $folder]
    set log [file join $folder run.log]
    set figures [figures_of $log]
    set finalCode [expr {round([figure $figures final_code $log])}]
    set doneCycles [figure $figures done_cycles $log]

    # Read each strobe's input and decision with the sign-off's own tool
    set notes [tool_notes decisions [list --file [file join $folder decisions.txt] --clock 1 --plus 2 --minus 3 --decision 4]]
    set strobes {}
    foreach line [split $notes \n] {
        if {[regexp {^decisions: (\S+) s\s+(\S+) mV\s+([01])$} $line -> time difference decision]} {
            lappend strobes [list [expr {$time / $tc - $enable}] $difference $decision]
        }
    }
    if {[llength $strobes] == 0} {
        waveform::fail "no strobes in [file join $folder decisions.txt]"
    }

    # Group the strobes into trials at the gaps between them
    set trials {}
    set trial {}
    set previous {}
    foreach strobe $strobes {
        set cycle [lindex $strobe 0]
        if {$previous ne "" && $cycle - $previous > 2} {
            lappend trials $trial
            set trial {}
        }
        lappend trial $strobe
        set previous $cycle
    }
    lappend trials $trial
    if {[llength $trials] != 4} {
        waveform::fail "found [llength $trials] trials in $calibName, the search makes 4"
    }

    # Rebuild the code: each trial sets its bit and keeps it on any high decision.
    # The first strobe of a trial falls in its fourth cycle.
    set kept 0
    set bit 3
    set steps [list [list 0 8]]
    foreach trial $trials {
        set start [expr {[lindex $trial 0 0] - 3.5}]
        set code [expr {$kept | (1 << $bit)}]
        lappend steps [list [format %.2f $start] $code]
        if {[lsearch -exact [lmap strobe $trial {lindex $strobe 2}] 1] >= 0} {
            set kept $code
        }
        incr bit -1
    }
    set last [expr {[lindex $trials end 0 0] - 3.5 + 32}]
    lappend steps [list [format %.2f $last] $kept]
    lappend steps [list [format %.2f [expr {$last + 40}]] $kept]
    if {$kept != $finalCode} {
        waveform::fail "the decisions give code $kept, the run printed final_code $finalCode"
    }
    set codeData [write_data search_code $steps]
    set high [write_data search_high [lmap strobe $strobes {if {[lindex $strobe 2]} {set strobe} continue}]]
    set low [write_data search_low [lmap strobe $strobes {if {![lindex $strobe 2]} {set strobe} continue}]]

    gnuplot search [subst {
set multiplot layout 2,1 title "[title "Search trace, calib [string map {_voff_ { voff=}} $calibName] V, code rebuilt from the decisions" $folder]"
set grid
set xrange \[0:[expr {$last + 40}]\]
set lmargin 9
set ylabel "code"
set yrange \[-0.5:15.5\]
set ytics 0,2,15
set key right bottom
set arrow 1 from $doneCycles, graph 0 to $doneCycles, graph 1 nohead dt 3 lc rgb 'black'
set label 1 "done" at $doneCycles, graph 0.9 offset 0.5,0
plot '$codeData' using 1:2 with steps lw 2 lc rgb '#1f5fa8' title 'attenuator code (final [format %d $kept])'
set xlabel "clock cycles after enable"
set ylabel "out - rep at strobe, mV"
set yrange \[*:*\]
set ytics auto
set key right bottom
unset label 1
plot '$high' using 1:2 with points pt 7 ps 0.6 lc rgb '#c0392b' title 'high', \
     '$low' using 1:2 with points pt 6 ps 0.6 lc rgb '#1f5fa8' title 'low', \
     0 with lines lc rgb 'black' notitle
unset multiplot
}]
    source_of search.png "calib bench, \`\`[where $folder]\`\` (decisions.txt, run.log)" $folder
}

# Start-up envelope of v02

proc plot_startup {run} {
    global corners colours
    set plots {}
    foreach corner $corners {
        set folder [bench_folder $run startup $corner]
        set fclk [clock_of $folder]
        set enable [enable_cycles $folder]
        lassign [waveform::read [file join $folder v02.txt] 1] times values

        # Take the highest and lowest level of each tone period after enable
        set rows {}
        set period 0
        set high -Inf
        set low Inf
        foreach time $times value $values {
            set cycle [expr {$time * $fclk - $enable}]
            if {$cycle < 0} {
                continue
            }
            set index [expr {int($cycle / 16)}]
            if {$index != $period} {
                if {$high > -Inf} {
                    lappend rows [list [expr {16 * $period + 8}] [format %.2f [expr {1000 * $high}]] [format %.2f [expr {1000 * $low}]]]
                }
                set period $index
                set high -Inf
                set low Inf
            }
            set high [expr {max($high, $value)}]
            set low [expr {min($low, $value)}]
        }
        set data [write_data startup_$corner $rows]
        set colour [dict get $colours $corner]
        lappend plots "'$data' using 1:2 with lines lw 1.5 lc rgb '$colour' title '$corner'" \
            "'$data' using 1:3 with lines lw 1.5 lc rgb '$colour' notitle"
    }

    gnuplot startup [subst {
set title "[title "Start-up envelope of v02, highest and lowest level in each tone period, 25 MHz" $folder]"
set grid
set xlabel "clock cycles after enable"
set ylabel "v02, mV"
set key right center
set arrow 1 from 600, graph 0 to 600, graph 1 nohead dt 2 lc rgb 'black'
set label 1 "600 cycles" at 600, graph 0.95 right offset -0.5,0
plot [join $plots {, }]
}]
    source_of startup.png "startup bench, \`\`spec/startup/CORNER\`\` for tt, ss_cold and ff_hot (v02.txt)" $folder
}

# Histogram of the path offset over the mismatch samples

proc plot_offset {run} {
    global corners colours
    set plots {}
    set shift -0.3
    foreach corner $corners {
        set values {}
        foreach folder [lsort -dictionary [glob -nocomplain -directory [file join $run spec offset] -type d ${corner}_sample_*]] {
            set log [file join $folder post.log]
            lappend values [figure [figures_of $log] path_offset_mv $log]
        }
        if {[llength $values] < 2} {
            waveform::fail "fewer than two offset samples at $corner"
        }
        set count [llength $values]
        set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
        set square 0.0
        foreach value $values {
            set square [expr {$square + ($value - $mean) ** 2}]
        }
        set sigma [expr {sqrt($square / ($count - 1))}]

        # Count the samples in 1 mV bins
        set bins [dict create]
        foreach value $values {
            dict incr bins [expr {int(floor($value + 0.5))}]
        }
        set rows [lmap bin [lsort -integer [dict keys $bins]] {list [expr {$bin + $shift}] [dict get $bins $bin]}]
        set data [write_data offset_$corner $rows]
        lappend plots "'$data' using 1:2 with boxes fs solid 0.7 lc rgb '[dict get $colours $corner]' title '$corner, $count samples, mean [format %.2f $mean] mV, sigma [format %.2f $sigma] mV'"
        set shift [expr {$shift + 0.3}]
        set example $folder
    }

    gnuplot offset [subst {
set title "[title "Offset of the comparison path (comparator and both loaded followers), offset bench" $example]"
set grid ytics
set boxwidth 0.3
set xlabel "path offset, mV (1 mV bins)"
set ylabel "samples"
set xrange \[-9:9\]
set xtics 1
set yrange \[0:13\]
set key left top
plot [join $plots {, }]
}]
    source_of offset.png "offset bench, \`\`spec/offset/CORNER_sample_N\`\` for tt, ss_cold and ff_hot, 30 samples each (post.log, path_offset_mv)" $example
}

# Ratio at both clocks in each mismatch sample of the drift bench

proc plot_drift {run} {
    global corners colours
    set plots {}
    set position 0
    set tics {}
    foreach corner $corners {
        set rows {}
        foreach folder [lsort -dictionary [glob -nocomplain -directory [file join $run spec drift] -type d ${corner}_sample_*]] {
            incr position
            set notes [tool_notes drift [post_command $folder drift]]
            if {![regexp {(?n)segment 1: .* ratio (\S+)} $notes -> slow] || ![regexp {(?n)segment 2: .* ratio (\S+)} $notes -> fast]} {
                waveform::fail "tools/drift.tcl gave no segment ratios for $folder: $notes"
            }
            set sample [lindex [split [file tail $folder] _] end]
            lappend rows [list $position $slow $fast]
            lappend tics "\"$corner $sample\" $position"
            set example $folder
        }
        if {[llength $rows] == 0} {
            waveform::fail "no drift samples at $corner"
        }
        set data [write_data drift_$corner $rows]
        set colour [dict get $colours $corner]
        lappend plots "'$data' using 1:2 with points pt 6 ps 1.4 lw 1.5 lc rgb '$colour' notitle" \
            "'$data' using 1:3 with points pt 7 ps 1.2 lc rgb '$colour' notitle"
        incr position
    }
    lappend plots "1/0 with points pt 6 ps 1.4 lc rgb 'black' title '2.5 MHz'" "1/0 with points pt 7 ps 1.2 lc rgb 'black' title '25 MHz'"
    lappend plots "15.84 with lines dt 2 lc rgb 'black' title 'tone row limits'" "16.16 with lines dt 2 lc rgb 'black' notitle"

    gnuplot drift [subst {
set title "[title "Clock-to-tone ratio in each mismatch sample at 2.5 and 25 MHz, drift bench" $example]"
set grid ytics
set ylabel "f_clk / f_tone"
set yrange \[15.65:16.35\]
set xrange \[0:[expr {$position}]\]
set xtics ([join $tics {, }]) rotate by 30 right
set key left top
plot [join $plots {, }]
}]
    source_of drift.png "drift bench, \`\`spec/drift/CORNER_sample_N\`\` for tt, ss_cold and ff_hot, 3 samples each (v02.txt, measured again with the run's own drift.tcl command)" $example
}

# Sources of the plots

proc write_sources {} {
    global sources outdir runName
    set path [file join $outdir README.rst]
    set channel [open $path w]
    puts $channel "Datasheet plots"
    puts $channel "==============="
    puts $channel ""
    puts $channel "\`\`make plots\`\` generates these pictures with \`\`tools/plots.tcl\`\` from one"
    puts $channel "sign-off run's folder. Every plot here comes from the $runName."
    puts $channel "The folders are relative to that run's output folder."
    puts $channel ""
    puts $channel ".. list-table::"
    puts $channel "   :header-rows: 1"
    puts $channel ""
    puts $channel "   * - Plot"
    puts $channel "     - Bench and run folder"
    puts $channel "     - Netlist"
    foreach {png text netlist} $sources {
        puts $channel "   * - $png"
        puts $channel "     - $text"
        puts $channel "     - $netlist"
    }
    close $channel
    puts "plots: wrote $path"
}

waveform::main plots {
    set options [waveform::options $argv {
        run build/signoff/hometone name required out doc/plots calib tt_voff_-0.012
    }]
    set run [file normalize [dict get $options run]]
    set runName [dict get $options name]
    set outdir [file normalize [dict get $options out]]
    set calibName [dict get $options calib]
    if {![file isdirectory [file join $run spec]]} {
        waveform::fail "'$run' holds no spec folder of a sign-off run"
    }
    if {[catch {exec gnuplot --version} version]} {
        waveform::fail "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    puts "plots: $version, run $run"

    # Keep the gnuplot scripts and their data in build/
    set work [file join $root build plots]
    file mkdir $work $outdir

    plot_tone $run $calibName
    plot_spectrum $run
    plot_ratio $run
    plot_search $run $calibName
    plot_startup $run
    plot_offset $run
    plot_drift $run
    write_sources
}
