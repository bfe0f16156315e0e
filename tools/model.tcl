#!/usr/bin/env tclsh
# Model against transistors

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# Copies a bench deck with its project includes written out in place, so
# that $ROOT inside them is resolved too.
proc expand_deck {path} {
    global root
    if {[catch {open $path r} channel]} {
        waveform::fail "cannot read $path"
    }
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    foreach line $lines {
        set line [string map [list {$ROOT} $root] $line]
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> file] && [string match $root/* $file]} {
            lappend result "* $file" {*}[expand_deck $file]
        } else {
            lappend result $line
        }
    }
    return $result
}

# Writes a deck into its own folder, with the corner's header and netlist
# after the title line
proc write_deck {name lines} {
    global env
    set folder [file join $env(SIGNOFF_DIR) $name]
    file mkdir $folder
    set channel [open [file join $folder $name.sp] w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
    return $folder
}

# Runs decks, at most limit at a time, and fails if any run fails or leaves
# no record. Each run leaves its exit status in NAME.status, which is polled.
proc run_decks {decks limit} {
    set pending $decks
    set running {}
    while {[llength $pending] > 0 || [llength $running] > 0} {
        while {[llength $running] < $limit && [llength $pending] > 0} {
            set pending [lassign $pending deck]
            lassign $deck name folder
            file delete [file join $folder $name.status]
            exec sh -c "cd '$folder' && /usr/bin/time -f %U -o $name.cpu ngspice -b $name.sp > $name.log 2>&1; echo \$? > $name.exit && mv $name.exit $name.status" &
            lappend running $deck
            puts stderr "model: started $name"
        }
        after 1000
        set still {}
        foreach deck $running {
            lassign $deck name folder
            if {[file exists [file join $folder $name.status]]} {
                puts stderr "model: finished $name"
            } else {
                lappend still $deck
            }
        }
        set running $still
    }
    foreach deck $decks {
        lassign $deck name folder record
        set log [file join $folder $name.log]
        set status [string trim [waveform::read_text [file join $folder $name.status]]]
        if {$status ne "0" || [regexp -nocase {simulation\(s\) aborted|timestep too small|no simulations run} [waveform::read_text $log]]} {
            waveform::fail "ngspice failed on $name (log $log)"
        }
        if {![file exists [file join $folder $record]] || [file size [file join $folder $record]] == 0} {
            waveform::fail "$name wrote no $record (log $log)"
        }
    }
}

proc figure {values name} {
    if {![dict exists $values $name] || ![waveform::is_number [dict get $values $name]]} {
        waveform::fail "no figure $name"
    }
    return [dict get $values $name]
}

# Least-squares slope through the origin of y against x
proc slope {xs ys} {
    set xy 0.0
    set xx 0.0
    foreach x $xs y $ys {
        set xy [expr {$xy + $x * $y}]
        set xx [expr {$xx + $x * $x}]
    }
    if {$xx == 0.0} {
        waveform::fail "no spread to fit a slope on"
    }
    return [expr {$xy / $xx}]
}

# Least-squares line y = c0 + c1 x
proc line_fit {xs ys} {
    set n [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set dx [lmap x $xs {expr {$x - $mean_x}}]
    set dy [lmap y $ys {expr {$y - $mean_y}}]
    set c1 [slope $dx $dy]
    return [list [expr {$mean_y - $c1 * $mean_x}] $c1]
}

# Amplitude and mean of the component at a frequency, over whole periods
proc tone_fit {times values frequency} {
    set count [llength $times]
    set c 0.0
    set s 0.0
    set sum 0.0
    set weight 0.0
    for {set k 1} {$k < $count} {incr k} {
        set dt [expr {[lindex $times $k] - [lindex $times $k-1]}]
        set t [expr {0.5 * ([lindex $times $k] + [lindex $times $k-1])}]
        set v [expr {0.5 * ([lindex $values $k] + [lindex $values $k-1])}]
        set angle [expr {2.0 * acos(-1) * $frequency * $t}]
        set c [expr {$c + $v * cos($angle) * $dt}]
        set s [expr {$s + $v * sin($angle) * $dt}]
        set sum [expr {$sum + $v * $dt}]
        set weight [expr {$weight + $dt}]
    }
    return [list [expr {2.0 * hypot($c, $s) / $weight}] [expr {$sum / $weight}]]
}

# Interpolates a sorted table
proc interpolate {xs ys x} {
    set last [expr {[llength $xs] - 1}]
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    if {$x >= [lindex $xs $last]} {
        return [lindex $ys $last]
    }
    set i 0
    while {[lindex $xs $i+1] < $x} {
        incr i
    }
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys $i+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Window of a record between two instants
proc window {times values from to} {
    set ts {}
    set vs {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            lappend ts $t
            lappend vs $v
        }
    }
    if {[llength $ts] < 16} {
        waveform::fail "fewer than 16 points between [format %.4g $from] and [format %.4g $to] s"
    }
    return [list $ts $vs]
}

waveform::main model {
    set options [waveform::options $argv {
        fclk 25e6 cycles 340 jobs 2 reuse flag
    }]
    if {[info exists env(SIGNOFF_FCLK)] && ![string match *--fclk* $argv]} {
        dict set options fclk $env(SIGNOFF_FCLK)
    }
    set fclk [waveform::number $options fclk positive]
    set cycles [waveform::count $options cycles 200]
    set jobs [waveform::count $options jobs 1]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            waveform::fail "$name is not set"
        }
    }
    set work $env(SIGNOFF_DIR)
    set period [expr {1.0 / $fclk}]
    puts stderr "model: corner $env(SIGNOFF_CORNER), $fclk Hz, runs in $work"

    # Core: the coefficient deck at this clock
    set lines [expand_deck [file join $root benches coeff.sp]]
    set lines [lmap line $lines {regsub {^\.param fclk=\S+} $line ".param fclk=$fclk"}]
    set coeffDir [write_deck coeff $lines]

    # Buffers: transfer of both in unity gain, from the bias blocks. A slow
    # ramp stands in for a DC sweep, which needs gmin stepping at every point
    # under the sign-off setup.
    set buffersDir [write_deck buffers [list \
        "* model buffers: transfer of buffer1 and buffer2 on a slow ramp" \
        ".include $root/cells/window_bias.spice" \
        ".include $root/cells/vcm_buffer.spice" \
        "Vdd vdd 0 {vdd}" \
        "Iibias vdd ibias 10u" \
        "Ribias ibias 0 10Meg" \
        "Vvbias vbias_src 0 0.95" \
        "Rvbias vbias_src vbias 1k" \
        "Vvref vref_src 0 1.2" \
        "Rvref vref_src vref 1k" \
        "Xbias ibias ib_buf1 ib_buf2 ib_vcm ib_win ib_fol ib_rep ib_spare vdd 0 bias" \
        "Xvcm vbias vcm_out vcm_out vcm ib_vcm vdd 0 vcm_buffer" \
        "Xwin vbias vref vcm ib_win vhi vlo vdd 0 window_bias" \
        "Vin in_src 0 pwl(0 0.05 40u {vdd - 0.05})" \
        "Rin1 in_src in1 1k" \
        "Rin2 in_src in2 1k" \
        "X1 in1 o1 o1 vhi vlo ib_buf1 vdd 0 buffer1" \
        "X2 in2 o2 o2 ib_buf2 vdd 0 buffer2" \
        "C1 o1 0 0.3p" \
        "C2 o2 0 1p" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 20n 40u 0 20n" \
        "let x = v(in1) - v(vcm)" \
        "let y1 = v(o1) - v(vcm)" \
        "let y2 = v(o2) - v(vcm)" \
        "wrdata buffers.txt x y1 y2" \
        ".endc" \
        ".end"]]

    # Output path: buffer2 drives the attenuator at codes 0, 15 and 8, each
    # after a reset cycle as the search gives it, for two tone periods
    set segment 36
    set codes {0 15 8}
    set start 4
    set stop [expr {$start + $segment * [llength $codes]}]
    set vdd $env(SIGNOFF_VDD)
    set arst {0 0}
    set bits {{0 0} {0 0} {0 0} {0 0}}
    foreach code $codes index {0 1 2} {
        set edge [expr {($start + $segment * $index) * $period + 0.6e-9}]
        lappend arst $edge 0 [expr {$edge + 0.2e-9}] $vdd \
            [expr {$edge + $period}] $vdd [expr {$edge + $period + 0.2e-9}] 0
        for {set bit 0} {$bit < 4} {incr bit} {
            set points [lindex $bits $bit]
            lappend points $edge [lindex $points end] [expr {$edge + 0.2e-9}] [expr {($code >> $bit) & 1 ? $vdd : 0}]
            lset bits $bit $points
        }
    }
    set outputLines [list \
        "* model output: attenuator, follower and replica gain and levels" \
        ".param fclk=$fclk voff=0 ncycles1=1e9 fclk2=$fclk ten={0.5/fclk}" \
        ".include $root/benches/sources.spice" \
        ".include $root/cells/window_bias.spice" \
        ".include $root/cells/atten.spice" \
        ".include $root/cells/vcm_buffer.spice" \
        "Xbias ibias ib_buf1 ib_buf2 ib_vcm ib_win ib_fol ib_rep ib_spare vdd 0 bias" \
        "Xvcm vbias vcm_out vcm_out vcm ib_vcm vdd 0 vcm_buffer" \
        "Varst arst_src 0 pwl($arst)" \
        "Rarst arst_src arst 200"]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend outputLines "Vcode$bit code${bit}_src 0 pwl([lindex $bits $bit])" "Rcode$bit code${bit}_src code$bit 200"
    }
    lappend outputLines \
        "Xclk clk en arst 0 p1 p1b p2 p2b rst rstb cmpclk atop atopb abot abotb vdd 0 p1e p1eb p2e p2eb clkgen" \
        "Vtone tone_src 0 sin(0.95 0.3 {fclk/16})" \
        "Rtone tone_src tone 1k" \
        "Xbuf tone v02 v02 ib_buf2 vdd 0 buffer2" \
        "Xatt v02 vcm vbias top code0 code1 code2 code3 atop atopb abot abotb p1 p1b p2 p2b vdd 0 atten" \
        "Xfol top out ib_fol vdd 0 follower" \
        "Xrep vref rep ib_rep vdd 0 follower" \
        "Xrload rep 0 replica_load" \
        "Xcmp out rep cmpclk cmp cmpn vdd 0 comparator" \
        "* wiring estimates of cells/hometone.spice" \
        "Cw1 top 0 10f" \
        "Cw2 vcm 0 30f" \
        ".tran {0.01/fclk} [format %.6e [expr {$stop * $period}]] 0 {0.05/fclk}" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save v(v02) v(vcm) v(vbias) v(top) v(out) v(rep)" \
        "run" \
        "wrdata output.txt v(v02) v(vcm) v(vbias) v(top) v(out) v(rep)" \
        ".endc" \
        ".end"
    set outputDir [write_deck output $outputLines]

    # Start: the whole circuit's first cycles after enable, as the core_start
    # bench runs them, for the node levels at the end of the first sampling
    # phase, which hold the charge that the reset's release injects
    set lines {}
    foreach line [expand_deck [file join $root benches core_start.sp]] {
        if {[regexp {^\.tran} $line]} {
            break
        }
        lappend lines [regsub {^\.param fclk=\S+} $line ".param fclk=$fclk"]
    }
    lappend lines \
        ".tran {0.005/fclk} {6/fclk} 0 {0.025/fclk}" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.vcm)" \
        "run" \
        "wrdata start.txt v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.vcm)" \
        ".endc" \
        ".end"
    set startDir [write_deck start $lines]

    # Transistors: the whole circuit as the tone bench runs it
    set lines [expand_deck [file join $root benches tone.sp]]
    set lines [lmap line $lines {regsub {^\.param fclk=\S+} $line ".param fclk=$fclk"}]
    set toneDir [write_deck tone $lines]

    # Run the decks, or take the records of an earlier run in the same folder
    set begin [clock milliseconds]
    set decks [list \
        [list tone $toneDir v02.txt] \
        [list coeff $coeffDir coeff.txt] \
        [list buffers $buffersDir buffers.txt] \
        [list output $outputDir output.txt] \
        [list start $startDir start.txt]]
    if {[dict get $options reuse]} {
        foreach deck $decks {
            lassign $deck name folder record
            if {![file exists [file join $folder $record]]} {
                waveform::fail "--reuse: no $record in $folder"
            }
        }
    } else {
        run_decks $decks $jobs
    }
    puts stderr "model: simulations took [expr {([clock milliseconds] - $begin) / 1000.0}] s"

    # CPU time of each simulation
    set cpu 0.0
    foreach deck $decks {
        lassign $deck name folder
        set path [file join $folder $name.cpu]
        if {[file exists $path]} {
            set seconds($name) [lindex [split [string trim [waveform::read_text $path]] \n] end]
            if {![waveform::is_number $seconds($name)]} {
                waveform::fail "no CPU time in $path"
            }
            set cpu [expr {$cpu + $seconds($name)}]
        }
    }

    # Coefficients of the running core
    set coeff [waveform::tool_figures [list [file join $root tools coeff.tcl] --early --file [file join $coeffDir coeff.txt]]]
    set a [figure $coeff a_eff]
    set b [figure $coeff b_eff]
    set p3 [expr {[figure $coeff p3_pct] / 100.0}]
    set p4 [expr {[figure $coeff p4_pct] / 100.0}]

    # Static transfers, against vcm
    set path [file join $buffersDir buffers.txt]
    lassign [waveform::read $path 1] - staticIn
    lassign [waveform::read $path 2] - static1
    lassign [waveform::read $path 3] - static2
    lassign [line_fit $staticIn $static2] buffer2Offset buffer2Gain
    set inputs {}
    set outputs {}
    foreach x $staticIn y $static1 {
        if {[llength $inputs] == 0 || $x > [lindex $inputs end]} {
            lappend inputs $x
            lappend outputs $y
        }
    }

    # Node and buffer levels at the end of each phase in the running core,
    # where the early lines fall
    set path [file join $coeffDir coeff.txt]
    foreach {name column} {p1e v(p1e) p2e v(p2e) n1 n1 n2 n2 v01 v(v01) v02 v(v02) vcm v(vcm)} {
        lassign [waveform::read $path $column] times trace($name)
    }
    set holds [waveform::falling_edges $times $trace(p1e) p1e 0.5e-9]
    set ends [waveform::falling_edges $times $trace(p2e) p2e 0.5e-9]
    while {[llength $ends] > 0 && [lindex $ends 0] < [lindex $holds 0]} {
        set ends [lrange $ends 1 end]
    }
    set holds [lrange $holds 1 [expr {[llength $ends] - 1}]]
    set ends [lrange $ends 1 end]
    if {[llength $ends] < 16} {
        waveform::fail "the core record holds [llength $ends] transfers, 16 are needed"
    }
    foreach name {n1 n2 v01 v02 vcm} {
        set held($name) [waveform::sample $times $trace($name) $holds]
        set final($name) [waveform::sample $times $trace($name) $ends]
    }
    set vcm [expr {[tcl::mathop::+ {*}$held(vcm)] / double([llength $holds])}]

    # buffer1: the running core's samples less the static curve, as a line
    foreach phase {held final} {
        set xs {}
        set residuals {}
        foreach n1 [set ${phase}(n1)] v01 [set ${phase}(v01)] level [set ${phase}(vcm)] {
            set x [expr {$n1 - $level}]
            lappend xs $x
            lappend residuals [expr {$v01 - $level - [interpolate $inputs $outputs $x]}]
        }
        set correction($phase) [line_fit $xs $residuals]
        set worst 0.0
        foreach x $xs r $residuals {
            lassign $correction($phase) c0 c1
            set worst [expr {max($worst, abs($r - $c0 - $c1 * $x))}]
        }
        set spread($phase) $worst
    }

    # buffer2: the step left at the end of each phase
    set left {}
    set step {}
    foreach s $held(v02) x $final(n2) h $final(v02) level $final(vcm) {
        set target [expr {$buffer2Gain * ($x - $level) + $buffer2Offset}]
        lappend left [expr {$h - $level - $target}]
        lappend step [expr {$s - $level - $target}]
    }
    set buffer2Settle [slope $step $left]

    # Output path over the last period of each code
    set path [file join $outputDir output.txt]
    foreach {name column} {v02 1 vcm 2 vbias 3 top 4 out 5 rep 6} {
        lassign [waveform::read $path $column] times output($name)
    }
    set tone [expr {$fclk / 16.0}]
    foreach code $codes index {0 1 2} {
        set from [expr {($start + $segment * ($index + 1) - 16) * $period}]
        set to [expr {$from + 16 * $period}]
        foreach name {v02 top out rep vbias} {
            lassign [window $times $output($name) $from $to] ts vs
            lassign [tone_fit $ts $vs $tone] amplitude($name,$code) mean($name,$code)
        }
        set attenGain($code) [expr {$amplitude(top,$code) / $amplitude(v02,$code)}]
        set followerGain($code) [expr {$amplitude(out,$code) / $amplitude(top,$code)}]
    }
    set followerGainMean [expr {($followerGain(0) + $followerGain(15)) / 2.0}]
    set vbias $mean(vbias,0)
    set attenOffset [expr {$mean(top,0) - $vbias}]
    set followerLevel [expr {$mean(out,0) - $followerGainMean * $attenOffset}]
    set replicaLevel [expr {($mean(rep,0) + $mean(rep,15) + $mean(rep,8)) / 3.0}]
    set attenStep [expr {($attenGain(0) - $attenGain(15)) / 15.0}]
    set attenCheck [expr {100.0 * ($attenGain(0) - 8 * $attenStep) / $attenGain(8) - 100.0}]

    # Largest step between adjacent codes of the model's gain table, as a
    # share of the smaller gain
    set attenStepMax 0.0
    for {set code 0} {$code < 15} {incr code} {
        set upper [expr {$attenGain(0) - $code * $attenStep}]
        set lower [expr {$attenGain(0) - ($code + 1) * $attenStep}]
        if {$lower <= 0} {
            waveform::fail "the attenuator's gain table reaches zero at code [expr {$code + 1}]"
        }
        set attenStepMax [expr {max($attenStepMax, abs($upper / $lower - 1.0))}]
    }

    # Node levels late in the first sampling phase after enable, which
    # starts at the third rising edge
    set path [file join $startDir start.txt]
    set instant [expr {3.45 * $period}]
    foreach {name column} {n1 1 n2 2 vcm 3} {
        lassign [waveform::read $path $column] times values
        set first($name) [lindex [waveform::sample $times $values [list $instant]] 0]
    }
    set startNode1 [expr {$first(n1) - $first(vcm)}]
    set startNode2 [expr {$first(n2) - $first(vcm)}]

    # Parameter file
    set parameters [file join $work model_params.txt]
    set channel [open $parameters w]
    puts $channel "# hometone model parameters, corner $env(SIGNOFF_CORNER), fclk $fclk"
    foreach {name value} [list \
            vbias $vbias vcm $vcm a $a b $b p3 $p3 p4 $p4 \
            offset1 [expr {[figure $coeff offset1_mv] / 1000.0}] \
            offset2 [expr {[figure $coeff offset2_mv] / 1000.0}] \
            hold1_node1 [expr {[figure $coeff hold1_pct] / 100.0}] \
            hold1_node2 [expr {[figure $coeff hold1_cross_pct] / 100.0}] \
            hold1_offset [expr {[figure $coeff hold1_mv] / 1000.0}] \
            hold2_node1 [expr {[figure $coeff hold2_cross_pct] / 100.0}] \
            hold2_node2 [expr {[figure $coeff hold2_pct] / 100.0}] \
            hold2_offset [expr {[figure $coeff hold2_mv] / 1000.0}] \
            clip_high [expr {[figure $coeff clip_high_mv] / 1000.0}] \
            clip_low [expr {[figure $coeff clip_low_mv] / 1000.0}] \
            buffer2_gain $buffer2Gain buffer2_offset $buffer2Offset buffer2_settle $buffer2Settle \
            buffer2_clip_high [tcl::mathfunc::max {*}$static2] \
            buffer2_clip_low [expr {-[tcl::mathfunc::min {*}$static2]}] \
            start_node1 $startNode1 start_node2 $startNode2 \
            atten_offset $attenOffset follower_gain $followerGainMean \
            follower_level $followerLevel replica_level $replicaLevel] {
        puts $channel [format "%-22s %.9g" $name $value]
    }
    for {set code 0} {$code < 16} {incr code} {
        puts $channel [format "%-22s %.9g" atten_gain_$code [expr {$attenGain(0) - $code * $attenStep}]]
    }

    # buffer1 table every 10 mV over the static sweep's span within +/-0.6 V
    set count 0
    lassign $correction(held) h0 h1
    lassign $correction(final) f0 f1
    for {set x -0.6} {$x <= 0.6001} {set x [expr {$x + 0.01}]} {
        set y [interpolate $inputs $outputs $x]
        puts $channel [format "%-22s %.9g" buffer1_in_$count $x]
        puts $channel [format "%-22s %.9g" buffer1_out_$count [expr {$y + $h0 + $h1 * $x}]]
        puts $channel [format "%-22s %.9g" buffer1_transfer_out_$count [expr {$y + $f0 + $f1 * $x}]]
        incr count
    }
    puts $channel [format "%-22s %d" buffer1_points $count]
    close $channel
    puts stderr "model: wrote $parameters"

    # Model run
    set build [file join $work model]
    file mkdir $build
    set sources [list [file join $root model hometone_model.sv] [file join $root model hometone_model_tb.sv] \
        [file join $root rtl hometone_ctrl.sv]]
    if {[catch {exec iverilog -g2012 -o [file join $build model.vvp] {*}$sources 2>@1} message]} {
        waveform::fail "iverilog failed: $message"
    }
    set begin [clock milliseconds]
    set record [file join $build model.txt]
    if {[catch {exec vvp -n [file join $build model.vvp] +model_params=$parameters +fclk=$fclk \
            +cycles=$cycles +record=$record 2>@1} message]} {
        waveform::fail "vvp failed: $message"
    }
    set modelSeconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    puts stderr "model: $message"

    # Ratio of both over the tone bench's window, cycles 64 to 200
    set window [list --fclk $fclk --phase 0.45 --start [expr {64.0 / $fclk}] --cycles 136]
    set modelTone [waveform::tool_figures [list [file join $root tools tone.tcl] --file $record --vector v02 {*}$window]]
    set transistorTone [waveform::tool_figures [list [file join $root tools tone.tcl] --file [file join $toneDir v02.txt] --phase 0.45 --fclk $fclk]]
    set modelRatio [figure $modelTone ratio]
    set transistorRatio [figure $transistorTone ratio]

    # Amplitude at the load over eight periods after the search
    lassign [waveform::read $record out] recordTimes recordOut
    lassign [waveform::read $record done] - recordDone
    set after [lsearch -exact -real $recordDone 1.0]
    if {$after < 0 || $after + 128 > [llength $recordOut]} {
        waveform::fail "the model's search ends too late for eight periods in $cycles cycles"
    }
    set loadAmplitude [waveform::half_span [lrange $recordOut $after [expr {$after + 127}]]]

    set report [list \
        model_err_pct %.4f [expr {100.0 * abs($modelRatio / $transistorRatio - 1.0)}] \
        model_ratio %.5f $modelRatio \
        transistor_ratio %.5f $transistorRatio \
        model_thd_dbc %.3f [figure $modelTone thd_dbc] \
        transistor_thd_dbc %.3f [figure $transistorTone thd_dbc] \
        model_amp_mv %.2f [expr {1000.0 * $loadAmplitude}] \
        model_amp02_mv %.2f [expr {1000.0 * [figure $modelTone amp02_v]}] \
        transistor_amp02_mv %.2f [expr {1000.0 * [figure $transistorTone amp02_v]}] \
        start_node2_mv %.2f [expr {1000.0 * $startNode2}] \
        a_eff %.5f $a \
        b_eff %.5f $b \
        buffer2_gain %.5f $buffer2Gain \
        buffer2_settle_pct %.4f [expr {100.0 * $buffer2Settle}] \
        buffer1_fit_mv %.3f [expr {1000.0 * max($spread(held), $spread(final))}] \
        atten_gain_8 %.5f $attenGain(8) \
        atten_line_pct %.4f $attenCheck \
        atten_step_max_pct %.3f [expr {100.0 * $attenStepMax}] \
        follower_gain %.5f $followerGainMean \
        replica_level_v %.5f $replicaLevel \
        model_s_per_cycle %.3g [expr {$modelSeconds / $cycles}]]

    # Speed of both, where this run timed the transistors
    if {[info exists seconds(tone)]} {
        lappend report \
            transistor_s_per_cycle %.3g [expr {$seconds(tone) / 200.0}] \
            simulation_cpu_s %.1f $cpu
    }
    waveform::report $report
}
