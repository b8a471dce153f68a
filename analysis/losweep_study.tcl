# The LO drive sweep at every corner of the configuration, its plot, the knee read again from the
# drive testbench, and the drive of least loss that the conductance analysis finds at ss_1v10

set here [file dirname [file normalize [info script]]]
source [file join $here gates.tcl]
source [file join $here results.tcl]
source [file join $here optimum.tcl]
source [file join [file dirname $here] benches lib losweep.tcl]
cd [file dirname $here]

set work build/losweep
set sim $work/sim
set cores 4
set ideal_corner ss_1v10
# the two readings of a duty near the knee may differ by this much, a fifth of the duty window's
# distance to the least duty that the knee sits closest to
set duty_tolerance 0.005

if {[llength $argv] > 0} {
    puts stderr "usage: tclsh analysis/losweep_study.tcl"
    exit 1
}
set target "make losweep"
set script analysis/losweep_study.tcl
results::require losweep {signoff ngspice gnuplot git}
set commit [results::commit]

set config [config::load $results::configuration]
set corners [config::corner_names $config]
set settle [conversion::settle_limit $results::configuration]
set window [losweep::window $results::configuration]
lassign $window least_duty most_duty
set steps [compression::steps $losweep::deck]
set report [results::stage $work/report]
set specified $losweep::specified_dbm

# the sweep at every corner
puts "losweep: [llength $corners] corners of [llength $steps] steps in $sim"
results::simulate_bench $results::configuration losweep $sim $work/sim.log -j $cores --corner [join $corners ,] --schematic

set data [dict create]
foreach corner $corners {
    set folder [file join $sim spec losweep $corner]
    if {![file isdirectory $folder]} {
        error "$sim holds no run $corner"
    }
    set printed [results::figures [file join $folder post.log] {optimum_dbm knee_dbm margin_db}]
    set table [losweep::table $folder $steps $settle]
    set optimum [losweep::optimum $table]
    set knee [losweep::knee $table $window]
    foreach {name value} [list optimum_dbm [dict get $optimum power] knee_dbm [dict get $knee knee] margin_db [dict get $knee margin]] {
        if {abs($value - [dict get $printed $name]) > 1e-4} {
            error [format "at %s the post script printed %s = %s and the table gives %.6g" $corner $name [dict get $printed $name] $value]
        }
    }
    set places [lmap row $table {losweep::place $row $window}]
    set within [lsearch -all -exact $places within]
    dict set data $corner [dict create table $table optimum $optimum knee $knee places $places \
        specified [lindex $table [losweep::at $table $specified]] \
        within [expr {[llength $within] ? [list [lindex $table [lindex $within 0] 0] [lindex $table [lindex $within end] 0]] : ""}]]
}

# the corner of least margin, the first of equal ones
set tightest ""
foreach corner $corners {
    if {$tightest eq "" || [dict get $data $corner knee margin] < [dict get $data $tightest knee margin]} {
        set tightest $corner
    }
}

# The knee read again: the drive testbench, with no RF tone and its own tolerance, at the knee of
# the tightest corner and at the step below it, from copies of its deck and of the configuration
set knee_entry [dict get $data $tightest knee]
if {[dict get $knee_entry open]} {
    error "at $tightest the buffer pulses down to the sweep's first step, so no step below the knee can be run"
}
set table [dict get $data $tightest table]
set knee_index [dict get $knee_entry index]
set check_rows [list [lindex $table [expr {$knee_index - 1}]] [lindex $table $knee_index]]
set drive_lines [split [files::read benches/lodrive.sp] \n]
set lo_lines {}
foreach phase {0 180} {
    set line "Vlo[expr {$phase ? "n" : "p"}] lo[expr {$phase ? "n" : "p"}]_source 0 dc 0 sin(0 0.4472 {f_lo} 0 0 $phase)"
    if {[llength [lsearch -all -exact $drive_lines $line]] != 1} {
        error "benches/lodrive.sp does not hold the line '$line' once"
    }
    lappend lo_lines $line
}
set own [files::read $results::configuration]
set bench_text "deck = \"benches/lodrive.sp\"\npost = \"tclsh benches/lib/drive.tcl\"\n"
if {[string first $bench_text $own] < 0} {
    error "$results::configuration does not give the lodrive bench as deck benches/lodrive.sp and post benches/lib/drive.tcl"
}
set checks {}
set k 0
foreach row $check_rows {
    incr k
    set power [expr {round([lindex $row 0])}]
    set amplitude [format %.6g [expr {sqrt(8.0 * $conversion::source_ohm * 1e-3 * pow(10.0, $power / 10.0) / 2.0)}]]
    set folder $work/knee$k
    file delete -force $folder
    file mkdir $folder
    set lines [lmap line $drive_lines {
        if {$line in $lo_lines} {
            set line [string map [list "sin(0 0.4472 " "sin(0 $amplitude "] $line]
        }
        string map [list ".include lib/record.sp" ".include [file normalize benches/lib/record.sp]"] $line
    }]
    files::write $folder/lodrive.sp [join $lines \n]
    # the record is read here, so that a step with no pulse reads as such rather than as a failed run
    files::write $folder/shm2x.toml [string map [list $bench_text "deck = \"$folder/lodrive.sp\"\n"] $own]
    results::simulate_bench $folder/shm2x.toml lodrive $folder/sim $folder/sim.log --corner $tightest --schematic
    set record_path [file join $folder sim spec lodrive $tightest drive.txt]
    if {![file isfile $record_path]} {
        error "the drive testbench at $power dBm wrote no $record_path"
    }
    set record [spectrum::read $record_path]
    set time [dict get $record time]
    set duties {}
    foreach gate {gate_a gate_b} {
        lappend duties [losweep::duty $gate $time [drive::finite $record $gate] why]
    }
    set drive_row [list [lindex $row 0] [lindex $row 1] {*}$duties [lindex $row 4]]
    set agree [expr {[losweep::place $drive_row $window] eq [losweep::place $row $window]}]
    foreach a [lrange $row 2 3] b $duties {
        if {($a eq "none") != ($b eq "none") || ($a ne "none" && abs($a - $b) > $duty_tolerance)} {
            set agree 0
        }
    }
    lappend checks [dict create power $power sweep [lrange $row 2 3] drive $duties agree $agree \
        place [losweep::place $drive_row $window]]
}

# The ideal drive at ss_1v10: the block's own edges, supply and operating point read from the
# sweep's step at the specified drive, and the conductance analysis' least loss around it
set ideal [config::entry $config corner $ideal_corner]
set vdd [config::get $ideal vdd]
set switch [gates::block_pair $config]
set fingers [dict get $switch fingers]
set gvgs [gates::table $work/$ideal_corner $ideal $switch]
set folder [file join $sim spec losweep $ideal_corner]
set ideal_table [dict get $data $ideal_corner table]
set step_index [losweep::at $ideal_table $specified]
set record [spectrum::read [file join $folder losweep[expr {$step_index + 1}].txt]]
set time [dict get $record time]
set gate_a [drive::finite $record gate_a]
lassign [gates::levels $gate_a] low high bias
lassign [gates::edges $time $gate_a] rise fall
set block_drive [dict create shape pulse duty [lindex $ideal_table $step_index 2] \
    edge [expr {($rise + $fall) / 2.0 / 0.8}] swing [expr {$high - $low}] bias $bias]
set edge [dict get $block_drive edge]
set block_predicted [dict get [conductance::predict $gvgs $block_drive $fingers $fingers] cl_db]

proc ideal_loss {point} {
    set drive [dict merge [dict create shape pulse edge $::edge] $point]
    set terms [conductance::terms $::gvgs $drive $::fingers $::fingers [expr {2 * $conductance::sidebands}]]
    return [conductance::loss $terms $conductance::f_if2x 2]
}

# Bounds: a pulse must be longer at half swing than one edge, so that it has a top, and no longer
# than half a period; the gate
# swing of step 1 is at most the supply (k = 1), the mean gate voltage lies below the supply, and
# the gate's low level stays inside the g(VGS) table at the widest pulse and swing.
set duty_floor [expr {$edge * $conductance::f_lo + 1e-6}]
set table_low [lindex $gvgs 0 0]
set bias_floor [expr {$table_low + $vdd * 0.5}]
set axes [dict create \
    duty [list {0.15 0.2 0.25} 0.025 $duty_floor 0.5] \
    swing [list [list [expr {$vdd - 0.2}] [expr {$vdd - 0.1}] $vdd] 0.05 0.2 $vdd] \
    bias [list {0.3 0.4 0.5} 0.05 $bias_floor $vdd]]
puts "losweep: searching the drive of least loss at $ideal_corner"
set search [optimum::search ideal_loss $axes]
set best [dict get $search point]
# the same search with the duty held to the window of the drive rows
set window_axes [dict replace $axes duty [list [list $least_duty $most_duty] 0.025 $least_duty $most_duty]]
set window_search [optimum::search ideal_loss $window_axes]
set window_best [dict get $window_search point]

# the kit's devices at both drives, in the core deck of the conductance study
set device_block [gates::core_loss $work/core_block $ideal $switch $fingers [dict get $block_drive swing] \
    [dict get $block_drive bias] $edge [dict get $block_drive duty]]
set device_best [gates::core_loss $work/core_best $ideal $switch $fingers [dict get $best swing] \
    [dict get $best bias] $edge [dict get $best duty]]

# report
proc dbm {value} { return [format %+.0f $value] }
# not through expr, which would read "0.260" back as the number 0.26
proc duty_text {value} {
    if {$value eq "none"} {
        return none
    }
    return [format %.3f $value]
}

set lines [list "# LO drive sweep of the mixer" "" [results::written_by $target $script $commit] ""]
lappend lines "The LO sweep testbench (`benches/losweep.sp`) is the conversion testbench with the available LO power\
    of both sources together stepped from [dbm [lindex $steps 0]] to [dbm [lindex $steps end]] dBm in 1 dB steps,\
    each step a fresh run with its own coherent record, at each corner of `$results::configuration`, on the\
    schematic with no mismatch. The RF tones stay at -30 dBm. `benches/lib/losweep.tcl` reads each step's loss, the\
    duty of each gate (time above half its swing over the LO period) and the mean supply current. A gate makes no\
    pulse when its swing is under $drive::least_swing V, when it never rises through half its swing, when it rises\
    more than once a period or when it makes too few whole pulses; a duty under [format %g $least_duty] counts as no\
    pulse for the knee, and one over [format %g $most_duty] as a pulse over the duty window of the drive rows."
lappend lines ""
lappend lines "The knee is the lowest step of the run of steps that holds the specified [format %g $specified] dBm and in\
    which both gates pulse with a duty of [format %g $least_duty] or more; one step below it the buffer no longer does.\
    The margin is the specified drive less the knee, to the sweep's 1 dB. The least loss is the least over the steps;\
    its 1 dB span ends where the loss crosses 1 dB above it, on the line between two steps, or at the sweep's end."
lappend lines ""
lappend lines "| Corner | Least loss (dB) | At (dBm) | Within 1 dB from (dBm) | To (dBm) | Loss at [format %g $specified] dBm (dB) | Knee (dBm) | Margin (dB) | Duty at [format %g $specified] dBm | Steps with duty within [format %g $least_duty] to [format %g $most_duty], lowest to highest (dBm) | Supply at [format %g $specified] dBm (mA) | Supply at least loss (mA) |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    set entry [dict get $data $corner]
    set optimum [dict get $entry optimum]
    set knee [dict get $entry knee]
    set row [dict get $entry specified]
    set best_row [lindex [dict get $entry table] [dict get $optimum index]]
    set span [dict get $entry within]
    lappend lines [format "| `%s` | %.2f | %s | %s%.1f | %s%.1f | %.2f | %s%s | %s%.0f | %s | %s | %.3f | %.3f |" $corner \
        [dict get $optimum loss] [dbm [dict get $optimum power]] \
        [expr {[dict get $optimum low_open] ? "at most " : ""}] [dict get $optimum low] \
        [expr {[dict get $optimum high_open] ? "at least " : ""}] [dict get $optimum high] \
        [lindex $row 1] [expr {[dict get $knee open] ? "at most " : ""}] [dbm [dict get $knee knee]] \
        [expr {[dict get $knee open] ? "at least " : ""}] [dict get $knee margin] \
        [duty_text [lindex $row 2]] \
        [expr {$span eq "" ? "none" : "[dbm [lindex $span 0]] to [dbm [lindex $span 1]]"}] \
        [lindex $row 4] [lindex $best_row 4]]
}
lappend lines ""
set short {}
foreach corner $corners {
    if {[dict get $data $corner knee margin] < 3.0} {
        lappend short [format "`%s` (%.0f dB)" $corner [dict get $data $corner knee margin]]
    }
}
lappend lines [format "The margin is least at `%s`, %.0f dB, where the buffer first makes pulses of %g duty or more at %s dBm. %s" \
    $tightest [dict get $data $tightest knee margin] $least_duty [dbm [dict get $data $tightest knee knee]] \
    [expr {[llength $short] ? "The margin is under 3 dB at [join $short {, }]." : "The margin is 3 dB or more at every corner."}]]
set over {}
foreach corner $corners {
    set row [dict get $data $corner specified]
    if {[losweep::place $row $window] eq "over"} {
        lappend over [format "`%s` (%.3f)" $corner [lindex $row 2]]
    }
}
if {[llength $over]} {
    lappend lines ""
    lappend lines "At the specified drive the duty lies over [format %g $most_duty] at [join $over {, }]."
}
set at_edge {}
foreach corner $corners {
    set entry [dict get $data $corner]
    set row [lindex [dict get $entry table] [dict get $entry optimum index]]
    if {[losweep::place $row $window] ne "within"} {
        lappend at_edge [format "`%s` (%s)" $corner [duty_text [lindex $row 2]]]
    }
}
lappend lines ""
lappend lines [format "The step of least loss lies below the knee or has a duty under %g at %d of the %d corners: %s." \
    $least_duty [llength $at_edge] [llength $corners] [expr {[llength $at_edge] ? [join $at_edge {, }] : "none"}]]
lappend lines ""
lappend lines "At the sweep's ends, and the most that the loss rises above its least from the knee up:"
lappend lines ""
lappend lines "| Corner | Supply at [dbm [lindex $steps 0]] dBm (mA) | Loss at [dbm [lindex $steps end]] dBm (dB) | Minus the loss at [format %g $specified] dBm (dB) | Supply at [dbm [lindex $steps end]] dBm (mA) | Most loss from the knee up, above the least (dB) |"
lappend lines "|---|---|---|---|---|---|"
foreach corner $corners {
    set entry [dict get $data $corner]
    set table [dict get $entry table]
    set most [tcl::mathfunc::max {*}[lmap row [lrange $table [dict get $entry knee index] end] {lindex $row 1}]]
    lappend lines [format "| `%s` | %.3f | %.2f | %+.2f | %.3f | %.2f |" $corner [lindex $table 0 4] [lindex $table end 1] \
        [expr {[lindex $table end 1] - [lindex [dict get $entry specified] 1]}] [lindex $table end 4] \
        [expr {$most - [dict get $entry optimum loss]}]]
}
set falling {}
foreach corner $corners {
    set entry [dict get $data $corner]
    set best_row [lindex [dict get $entry table] [dict get $entry optimum index]]
    if {[lindex [dict get $entry specified] 4] < [lindex $best_row 4]} {
        lappend falling "`$corner`"
    }
}
lappend lines ""
lappend lines [format "The supply current at %g dBm is below that at the step of least loss at %d of the %d corners%s." \
    $specified [llength $falling] [llength $corners] [expr {[llength $falling] ? ": [join $falling {, }]" : ""}]]
lappend lines ""
lappend lines "## The knee read again"
lappend lines ""
lappend lines "The drive testbench (`benches/lodrive.sp`: the same block and LO with the RF port at 50 ohm, no RF tone, and\
    its own tolerance) was run at `$tightest` at the knee and one step below it, from copies of the deck and the\
    configuration under `$work`, and its record read with the same code:"
lappend lines ""
lappend lines "| LO (dBm) | Sweep, duty of A and B | Drive testbench, duty of A and B | Drive testbench against the window | Agree |"
lappend lines "|---|---|---|---|---|"
set all_agree 1
foreach check $checks {
    lappend lines [format "| %s | %s | %s | %s | %s |" [dbm [dict get $check power]] \
        [join [lmap d [dict get $check sweep] {duty_text $d}] ", "] [join [lmap d [dict get $check drive] {duty_text $d}] ", "] \
        [dict get $check place] [expr {[dict get $check agree] ? "yes" : "no"}]]
    if {![dict get $check agree]} { set all_agree 0 }
}
lappend lines ""
lappend lines [format "Agreement asks for the same place against the window and duties within %g of each other. %s" $duty_tolerance \
    [expr {$all_agree ? "Both steps agree." : "They do not agree."}]]
lappend lines ""
lappend lines "## The drive of least loss at $ideal_corner"
lappend lines ""
lappend lines [format "At `%s` and %g dBm the block's gate A swings %.3f V about a mean of %.3f V with a duty of %.3f, and its edges take %.0f ps rising and %.0f ps falling from 10 to 90 %%. The conductance analysis of step 1 (`analysis/conductance.tcl`, %d fingers a switch, g(VGS) of the corner, %d sidebands) reads %.2f dB for a trapezoid of that duty, swing and mean with linear edges of %.0f ps (the mean 10-90 %% time divided by 0.8); the block's own loss at that step is %.2f dB." \
    $ideal_corner $specified [dict get $block_drive swing] [dict get $block_drive bias] [dict get $block_drive duty] \
    [expr {$rise * 1e12}] [expr {$fall * 1e12}] $fingers $conductance::sidebands $block_predicted [expr {$edge * 1e12}] \
    [lindex $ideal_table $step_index 1]]
lappend lines ""
set ranges [dict get $search ranges]
lappend lines [format "The analysis then searched duty, swing and mean gate voltage on a grid of %g, %g V and %g V steps with those edges, starting from duties 0.15 to 0.25, swings %.2f to %.2f V and means 0.3 to 0.5 V, and extended a range by a step whenever the least lay on its edge, %d rounds and %d points in all. The bounds are: a pulse longer at half swing than one edge, so that it has a top (duty over %.3f), and at most half a period; a swing of at most the supply, %g V, as the k of step 1 is at most 1; a mean below the supply and at least %.2f V, so the gate's low level stays inside the g(VGS) table." \
    [lindex [dict get $axes duty] 1] [lindex [dict get $axes swing] 1] [lindex [dict get $axes bias] 1] \
    [expr {$vdd - 0.2}] $vdd [dict get $search rounds] [dict get $search evaluated] $duty_floor $vdd $bias_floor]
lappend lines ""
lappend lines "| Axis | Searched | Least loss at | Where it lies |"
lappend lines "|---|---|---|---|"
foreach {name unit} {duty "" swing " V" bias " V"} {
    set values [dict get $ranges $name]
    set place [dict get $search places $name]
    lappend lines [format "| %s | %s to %s%s | %s%s | %s |" [expr {$name eq "bias" ? "mean" : $name}] [lindex $values 0] [lindex $values end] $unit \
        [dict get $best $name] $unit [dict get {inside "inside the range" floor "at its bound, the lowest allowed" ceiling "at its bound, the highest allowed"} $place]]
}
lappend lines ""
lappend lines [format "With the duty held to the drive rows' window of %g to %g, the same search finds %.2f dB at duty %s, swing %s V and mean %s V, %.2f dB above the least without that hold." \
    $least_duty $most_duty [dict get $window_search value] [dict get $window_best duty] [dict get $window_best swing] \
    [dict get $window_best bias] [expr {[dict get $window_search value] - [dict get $search value]}]]
lappend lines ""
set given [expr {$block_predicted - [dict get $search value]}]
set device_given [expr {$device_block - $device_best}]
lappend lines [format "The analysis' least is %.2f dB, %.2f dB under its reading at the block's drive. The kit's devices in the core deck of the conductance study (`analysis/core.sp`, ideal pulses, the pair with its 5 pF hold cap) read %.2f dB at the block's drive and %.2f dB at the least, %.2f dB apart. So the block's drive gives away about %.1f dB at `%s` against the best ideal drive of its edges and supply. In the analysis %.2f dB of it is the hold to the duty window, and %.2f dB is where the block's duty and mean sit inside the window." \
    [dict get $search value] $given $device_block $device_best $device_given [expr {max($given, $device_given)}] $ideal_corner \
    [expr {[dict get $window_search value] - [dict get $search value]}] [expr {$block_predicted - [dict get $window_search value]}]]
set ideal_entry [dict get $data $ideal_corner]
set best_row [lindex $ideal_table [dict get $ideal_entry optimum index]]
lappend lines ""
lappend lines [format "In current, the block draws %.3f mA at %g dBm and %.3f mA at %s dBm, the LO power of its least loss in the sweep, which is %.2f dB under its loss at %g dBm. The analysis holds no buffer, so it gives no current for its drive." \
    [lindex $ideal_table $step_index 4] $specified [lindex $best_row 4] [dbm [lindex $best_row 0]] \
    [expr {[lindex $ideal_table $step_index 1] - [lindex $best_row 1]}] $specified]
lappend lines ""
lappend lines "!\[Conversion loss, duty of each gate and supply current against LO power, made by $target at commit $commit\](losweep.png)"
files::write $report/losweep.md "[join $lines \n]\n"

# plot: loss, duty and current at every corner
set palette {blue red dark-green orange purple brown black magenta cyan dark-gray}
set loss_plots {}
set duty_plots {}
set current_plots {}
set k 0
foreach corner $corners {
    set rows {}
    foreach row [dict get $data $corner table] {
        lassign $row power loss a b current
        # gnuplot leaves out a point of NaN, which Tcl's expr cannot return
        set duties [lmap duty [list $a $b] {
            if {$duty eq "none"} { set duty NaN } else { format %.5f $duty }
        }]
        lappend rows [format "%.4f %.4f %s %s %.5f" $power $loss {*}$duties $current]
    }
    files::write $work/$corner.txt "[join $rows \n]\n"
    set colour [lindex $palette [expr {$k % [llength $palette]}]]
    set name [string map {_ \\_} $corner]
    lappend loss_plots "'$work/$corner.txt' using 1:2 with linespoints pt 7 ps 0.5 lc '$colour' title '$name'"
    lappend duty_plots "'$work/$corner.txt' using 1:3 with linespoints pt 7 ps 0.5 lc '$colour' title '$name, A'"
    lappend duty_plots "'$work/$corner.txt' using 1:4 with points pt 6 ps 1.0 lc '$colour' notitle"
    lappend current_plots "'$work/$corner.txt' using 1:5 with linespoints pt 7 ps 0.5 lc '$colour' title '$name'"
    incr k
}
set xrange "\[[expr {[lindex $steps 0] - 1}]:[expr {[lindex $steps end] + 1}]\]"
set plot [list \
    "set terminal pngcairo size 1000,1300 font 'DejaVu Sans,12'" \
    "set output '$report/losweep.png'" \
    "set multiplot layout 3,1 title '[string map {_ \\_} "Against available LO power ($target, commit $commit)"]'" \
    "set grid" \
    "set lmargin at screen 0.09" \
    "set rmargin at screen 0.74" \
    "set xrange $xrange" \
    "set key outside right" \
    "set arrow from $specified, graph 0 to $specified, graph 1 nohead lc 'black' dt 2 lw 2" \
    "set ylabel 'conversion loss (dB), clipped at 20'" \
    "set yrange \[9:20\]" \
    "plot [join $loss_plots {, }]" \
    "set ylabel 'duty of gate A (dots) and B (rings)'" \
    "set yrange \[0:0.35\]" \
    "set arrow from graph 0, first $least_duty to graph 1, first $least_duty nohead lc 'gray40' dt 3 lw 2" \
    "set arrow from graph 0, first $most_duty to graph 1, first $most_duty nohead lc 'gray40' dt 3 lw 2" \
    "plot [join $duty_plots {, }]" \
    "unset arrow" \
    "set arrow from $specified, graph 0 to $specified, graph 1 nohead lc 'black' dt 2 lw 2" \
    "set yrange \[0:*\]" \
    "set xlabel 'available LO power, both sources (dBm)'" \
    "set ylabel 'supply current (mA)'" \
    "plot [join $current_plots {, }]" \
    "unset multiplot"]
files::write $work/plot.gp "[join $plot \n]\n"
results::plot $work/plot.gp
results::publish $report {losweep.md losweep.png} doc/results
puts [format "losweep: least margin %.0f dB at %s; ideal drive at %s: duty %s, swing %s V, mean %s V, %.2f dB; wrote doc/results/losweep.md and doc/results/losweep.png" \
    [dict get $data $tightest knee margin] $tightest $ideal_corner [dict get $best duty] [dict get $best swing] [dict get $best bias] [dict get $search value]]
if {!$all_agree} {
    puts stderr "losweep: the drive testbench does not read the knee as the sweep does"
    exit 1
}
