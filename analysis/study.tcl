# The conductance study: the analysis against ngspice over a drive sweep at two corners

set here [file dirname [file normalize [info script]]]
source [file join $here gates.tcl]
source [file join $here results.tcl]
cd [file dirname $here]

set target "make analysis"
results::require study {ngspice gnuplot git}
set commit [results::commit]
set report [results::stage build/analysis/report]

# corners and switch finger of the block
set config [config::load $results::configuration]
set corners [dict create]
foreach name {tt ss_1v10} {
    dict set corners $name [config::entry $config corner $name]
}
set switch [gates::block_pair $config]
set finger_um [dict get $switch w]
set limit_db [config::get [config::entry $config spec cl_ssb] max]

# drive sweep
set widths {120 240 480}
set duties {0.15 0.2 0.25 0.3 0.4 0.5}
set bias 0.4
set edge 50e-12
set agreement_db $summary::agreement_db

# The gate swing is 5/6 of the supply through a coupling cap of five gate capacitances, or the
# whole supply.
set ratios [list [expr {5.0 / 6.0}] 1.0]

# slow deck and ngspice runs
set slow 1000
set parallel 3

# search and buffer duties
set search_corner ss_1v10
set search_widths {120 240 360 480}
set search_duties {0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5}
set search_biases {0.0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7}
set search_ratio [expr {5.0 / 6.0}]
set buffer_duties {0.15 0.2 0.25}

# sideband check points
set check_width 480
set check_duties {0.25 0.5}
set check_sidebands {24 48 96}

proc fingers_of {width} {
    return [expr {int(round($width / $::finger_um))}]
}

# drive points, in deck order
proc drive_points {ratios duties} {
    set points {}
    foreach ratio $ratios {
        foreach duty $duties { lappend points [list pulse $ratio $duty] }
    }
    foreach ratio $ratios { lappend points [list sine $ratio 0.5] }
    return $points
}

# ngspice runs in the background, at most $parallel at once. Tcl work between them calls update
# so that a finished run makes room for the next.
namespace eval jobs {
    variable queue {}
    variable running 0
    variable failures {}
    variable output {}
}

proc jobs::add {dir deck} {
    variable queue
    lappend queue [list $dir $deck]
    start
}

proc jobs::start {} {
    variable queue
    variable running
    while {$running < $::parallel && [llength $queue] > 0} {
        set queue [lassign $queue job]
        lassign $job dir deck
        set log [file rootname $deck].log
        # the shell holds the pipe open until ngspice ends, then reports its exit status on it
        set pipe [open |[list sh -c "cd '$dir' && ngspice -b '$deck' > '$log' 2>&1; echo status \$?"] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list jobs::finish $pipe $dir $deck]
        dict set jobs::output $pipe ""
        incr running
    }
}

proc jobs::finish {pipe dir deck} {
    variable running
    variable failures
    variable output
    dict append output $pipe [::read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set text [dict get $output $pipe]
    dict unset output $pipe
    if {[catch {close $pipe} message] || ![regexp {status 0\s*$} $text]} {
        lappend failures "ngspice failed on $dir/$deck: [string trim "$text $message"] (see [file rootname $deck].log)"
    }
    incr running -1
    start
}

proc jobs::wait {} {
    variable queue
    variable running
    variable failures
    while {$running > 0 || [llength $queue] > 0} {
        vwait jobs::running
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
}

# conductance tables
set tables [dict create]
foreach {name corner} $corners {
    set dir build/analysis/$name
    file delete -force $dir
    dict set tables $name [gates::table $dir $corner $switch]
}

# device, slow and table decks
set decks {device slow table}
foreach {name corner} $corners {
    foreach kind $decks {
        foreach width $widths {
            set run build/analysis/$name/$kind/w$width
            file mkdir $run
            file copy analysis/core.sp $run/core.sp
            set fingers [fingers_of $width]
            if {$kind eq "table"} {
                files::write $run/models.sp "* behavioural switches, no device models\n"
                files::write $run/pair.sp [summary::table_pair [dict get $tables $name] $fingers]
            } else {
                files::write $run/models.sp [gates::models $corner]
                files::write $run/pair.sp [gates::device_pair $switch $fingers]
            }
            files::write $run/sweep.sp [gates::core_sweep [dict get $corner vdd] $bias $edge [expr {$kind eq "slow" ? $slow : 1}] $ratios $duties]
            jobs::add $run core.sp
        }
    }
}
puts "study: [llength $jobs::queue] decks queued behind $jobs::running running"

# search of the analysis
set search_vdd [dict get $corners $search_corner vdd]
set search_swing [summary::swing $search_ratio $search_vdd]
set search {}
foreach width $search_widths {
    set fingers [fingers_of $width]
    foreach duty $search_duties {
        foreach bias_try $search_biases {
            set drive [dict create shape pulse duty $duty edge $edge swing $search_swing bias $bias_try]
            set terms [conductance::terms [dict get $tables $search_corner] $drive $fingers $fingers [expr {2 * $conductance::sidebands}]]
            lappend search [dict create width $width duty $duty bias $bias_try cl [conductance::loss $terms $conductance::f_if2x 2]]
            update
        }
    }
}
set best [summary::least $search cl]
set run build/analysis/$search_corner/best
file mkdir $run
file copy analysis/core.sp $run/core.sp
files::write $run/models.sp [gates::models [dict get $corners $search_corner]]
files::write $run/pair.sp [gates::device_pair $switch [fingers_of [dict get $best width]]]
files::write $run/sweep.sp [gates::core_sweep $search_vdd [dict get $best bias] $edge 1 $search_ratio [dict get $best duty]]
jobs::add $run core.sp
puts "study: search done, lowest predicted loss [format %.2f [dict get $best cl]] dB"

# predicted loss of every point
set points {}
foreach {name corner} $corners {
    set vdd [dict get $corner vdd]
    foreach width $widths {
        set fingers [fingers_of $width]
        set index 0
        foreach drive_point [drive_points $ratios $duties] {
            lassign $drive_point shape ratio duty
            incr index
            set swing [summary::swing $ratio $vdd]
            set drive [dict create shape $shape duty $duty edge $edge swing $swing bias $bias]
            set table [dict get $tables $name]
            set predicted [dict get [conductance::predict $table $drive $fingers $fingers] cl_db]
            set terms [conductance::terms $table $drive $fingers $fingers 2]
            set share [expr {[conductance::cabs [dict get $terms 2]] / [conductance::cabs [dict get $terms 0]]}]
            lappend points [dict create corner $name width $width shape $shape duty $duty ratio $ratio \
                swing $swing index $index predicted $predicted share $share]
            update
        }
    }
}

# more sidebands at a few points
set checks {}
set kept $conductance::sidebands
foreach {name corner} $corners {
    foreach duty $check_duties {
        set swing [summary::swing 1.0 [dict get $corner vdd]]
        set drive [dict create shape pulse duty $duty edge $edge swing $swing bias $bias]
        set fingers [fingers_of $check_width]
        set entry [dict create corner $name duty $duty]
        foreach count $check_sidebands {
            set conductance::sidebands $count
            set terms [conductance::terms [dict get $tables $name] $drive $fingers $fingers [expr {2 * $count}]]
            dict set entry $count [conductance::loss $terms $conductance::f_if2x 2]
            update
        }
        lappend checks $entry
    }
}
set conductance::sidebands $kept

jobs::wait
puts "study: every deck has run"

# simulated loss of every point
set swing_error 0.0
set read_points {}
foreach point $points {
    set name [dict get $point corner]
    set width [dict get $point width]
    set index [dict get $point index]
    foreach kind $decks {
        set record [summary::record build/analysis/$name/$kind/w$width/core_$index.txt [expr {$kind eq "slow" ? $slow : 1}]]
        dict set point $kind [summary::loss $record]
        set applied [summary::swing_of $record v(ga)]
        set deviation [expr {abs($applied - [dict get $point swing])}]
        if {$deviation > 1e-3} {
            error "the gate of $name $kind w$width point $index swings $applied V, not [dict get $point swing] V"
        }
        set swing_error [expr {max($swing_error, $deviation)}]
    }
    dict set point difference [expr {[dict get $point predicted] - [dict get $point device]}]
    dict set point arithmetic [expr {[dict get $point predicted] - [dict get $point table]}]
    dict set point conduction [expr {[dict get $point table] - [dict get $point slow]}]
    dict set point charge [expr {[dict get $point slow] - [dict get $point device]}]
    set shape [dict get $point shape]
    dict set point group [expr {$shape eq "sine" ? "sine" : ([dict get $point duty] == 0.5 ? "half" : "narrow")}]
    lappend read_points $point
}
set points $read_points
set best_record [summary::record build/analysis/$search_corner/best/core_1.txt 1]
set best_simulated [summary::loss $best_record]
set checked {}
foreach entry $checks {
    set match [summary::column $points table [dict create corner [dict get $entry corner] width $check_width \
        shape pulse ratio 1.0 duty [dict get $entry duty]]]
    if {[llength $match] != 1} {
        error "no single table deck point at [dict get $entry corner], duty [dict get $entry duty]"
    }
    lappend checked [dict set entry table [lindex $match 0]]
}
set checks $checked

# report
proc corner_list {} {
    set names {}
    foreach {name corner} $::corners { lappend names $name }
    return $names
}

proc point_row {point} {
    dict with point {}
    return [format "| %s | %d | %s | %s | %.3f | %.3f | %.2f | %.2f | %.2f | %.2f | %+.2f |" $corner $width $shape \
        [expr {$shape eq "sine" ? "-" : $duty}] $ratio $swing $predicted $table $slow $device $difference]
}

proc point_miss {point} {
    dict with point {}
    return [format "- %d um, %s, duty %s, k = %.3f, swing %.3f V: predicted %.2f dB, device deck %.2f dB" \
        $width $shape [expr {$shape eq "sine" ? "-" : $duty}] $ratio $swing $predicted $device]
}

set lines {}
lappend lines "# Conductance analysis against ngspice" ""
lappend lines "[results::written_by $target analysis/study.tcl $commit] Every figure and every statement below is computed by that run."
lappend lines ""
lappend lines "The analysis (\`analysis/conductance.tcl\`) takes each switch's conductance from g(VGS) of one [dict get $switch w]/[dict get $switch l] um [dict get $switch device] finger of \`[dict get $switch name]\` at zero drain-source voltage, tabulated by an ngspice DC sweep (\`analysis/gvgs.sp\`) at the corner. The pair's g(t) over one LO period gives the Fourier terms of a conversion matrix over the sidebands fIF + n fLO (n = -$conductance::sidebands to $conductance::sidebands), closed by the [format %g $conductance::source_ohm] ohm source at every sideband and by [format %g [expr {$conductance::load_ohm / 1e3}]] kohm in parallel with [format %g [expr {$conductance::hold_farad * 1e12}]] pF at the IF port. The RF tone is 410 MHz at -30 dBm available. Gates are AC-coupled pulses of duty D (width at half swing) with [format %.0f [expr {$edge * 1e12}]] ps edges about a bias of $bias V, switch B half an LO period after A. A sine drive of the same peak-to-peak swing is shown for comparison."
lappend lines ""
set swing_texts {}
foreach {name corner} $corners {
    set vdd [dict get $corner vdd]
    lappend swing_texts [format "%s V at %s (supply %.2f V)" [join [lmap ratio $ratios {format %.3f [summary::swing $ratio $vdd]}] " and "] $name $vdd]
}
lappend lines [format "The gate swing is the corner's supply times a coupling ratio k of %s, so it is %s. The study writes the supply into every deck as \`vdd\`, and the gate swing read back from every record is within %.2f mV of k times that supply." \
    [join [lmap ratio $ratios {format %.3f $ratio}] " or "] [join $swing_texts ", and "] [expr {$swing_error * 1e3}]]
lappend lines ""
lappend lines "Three decks read the 10 MHz product of the same drive from the coherent $spectrum::points-point record (\`benches/lib/spectrum.tcl\`), all from \`analysis/core.sp\`:"
lappend lines ""
lappend lines "| Deck | Switches | Times and hold cap |"
lappend lines "|---|---|---|"
lappend lines "| device | nfet_01v8_lvt fingers of the kit's model | as given |"
lappend lines "| slow | the same fingers | every time and the hold cap multiplied by $slow, so that each termination is the same at its sideband and the devices' charge currents are divided by $slow |"
lappend lines "| table | behavioural switches that follow the analysis' g(VGS) table and carry no charge | as given |"
lappend lines ""
lappend lines "## Predicted against simulated loss" ""
lappend lines "| Corner | Width a switch (um) | Drive | Duty | k | Swing (V) | Predicted (dB) | Table deck (dB) | Slow deck (dB) | Device deck (dB) | Predicted - device (dB) |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
foreach point $points {
    lappend lines [point_row $point]
}
lappend lines "" "!\[predicted against simulated loss\](analysis.png)" ""

lappend lines "## Points beyond ${agreement_db} dB" ""
foreach name [corner_list] {
    set at_corner [lmap point $points {expr {[dict get $point corner] eq $name ? $point : [continue]}}]
    set misses [summary::beyond $at_corner difference $agreement_db]
    lassign [summary::span [lmap point $at_corner {expr {abs([dict get $point difference])}}]] least largest
    if {[llength $misses] == 0} {
        lappend lines [format "At %s every one of the %d points agrees within %.1f dB, the largest difference being %.2f dB." $name [llength $at_corner] $agreement_db $largest]
        lappend lines ""
        continue
    }
    lappend lines [format "At %s %d of the %d points differ by more than %.1f dB (largest %.2f dB):" $name [llength $misses] [llength $at_corner] $agreement_db $largest]
    lappend lines ""
    foreach point $misses {
        lappend lines [point_miss $point]
    }
    lappend lines ""
}

# groups and deck differences
set groups {narrow "Pulses below 50 % duty" half "Pulses at 50 % duty" sine "Sines"}
set lowest_duty [lindex [summary::span $duties] 0]
lappend lines "## Where the decks differ" ""
lappend lines [format "At 50 %% duty the device deck reads %s dB and the analysis predicts %s dB. The analysis puts the pair's 2fLO conductance term there at %s %% of its mean conductance, against %s %% at duty %s." \
    [summary::range_text [summary::column $points device {group half}] %.2f] \
    [summary::range_text [summary::column $points predicted {group half}] %.2f] \
    [summary::range_text [lmap share [summary::column $points share {group half}] {expr {100.0 * $share}}] %.2f] \
    [summary::range_text [lmap share [summary::column $points share [dict create shape pulse duty $lowest_duty]] {expr {100.0 * $share}}] %.1f] \
    $lowest_duty]
lappend lines ""
lappend lines "Each difference in the table below is taken point by point over both corners and every width and k, and given as its least and greatest value."
lappend lines ""
lappend lines "| Difference (dB) | [join [dict values $groups] { | }] |"
lappend lines "|---|[string repeat ---| [dict size $groups]]"
foreach {key label} [subst {
    difference "predicted - device deck"
    arithmetic "predicted - table deck: the analysis against its own model"
    conduction "table deck - slow deck: g(VGS) against the devices with their charge currents divided by $slow"
    charge "slow deck - device deck: the devices' charge"
}] {
    set cells {}
    foreach group [dict keys $groups] {
        lappend cells [summary::range_text [lmap value [summary::column $points $key [dict create group $group]] {format %+.2f $value}] %+.2f]
    }
    lappend lines "| $label | [join $cells { | }] |"
}
lappend lines ""
foreach {key label} {
    difference "the device deck"
    arithmetic "the table deck"
} {
    lassign [summary::span [summary::column $points $key {group narrow}]] low high
    if {$low > 0} {
        set relation [format "above that of %s by %.2f to %.2f dB at every pulse point below 50 %% duty" $label $low $high]
    } elseif {$high < 0} {
        set relation [format "below that of %s by %.2f to %.2f dB at every pulse point below 50 %% duty" $label [expr {-$high}] [expr {-$low}]]
    } else {
        set relation [format "within %.2f dB of that of %s at every pulse point below 50 %% duty, on both sides" [expr {max(-$low, $high)}] $label]
    }
    lappend lines "The predicted loss is $relation."
}
lappend lines ""
lappend lines [format "The analysis was also run with more sidebands at %d um a switch and k = 1:" $check_width]
lappend lines ""
lappend lines "| Corner | Duty | [join [lmap count $check_sidebands {format "%d sidebands (dB)" $count}] { | }] | Table deck (dB) |"
lappend lines "|---|---|[string repeat ---| [llength $check_sidebands]]---|"
foreach entry $checks {
    lappend lines "| [dict get $entry corner] | [dict get $entry duty] | [join [lmap count $check_sidebands {format %.2f [dict get $entry $count]}] { | }] | [format %.2f [dict get $entry table]] |"
}
set fewest [lindex $check_sidebands 0]
set most [lindex $check_sidebands end]
set moved [lmap entry $checks {expr {[dict get $entry $most] - [dict get $entry $fewest]}}]
set first_gap [lmap entry $checks {expr {abs([dict get $entry $fewest] - [dict get $entry table])}}]
set last_gap [lmap entry $checks {expr {abs([dict get $entry $most] - [dict get $entry table])}}]
lappend lines ""
lappend lines [format "Going from %d to %d sidebands changes the prediction at these points by %s dB. Its distance from the table deck is %s dB at %d sidebands and %s dB at %d." \
    $fewest $most [summary::range_text $moved %+.2f] [summary::range_text $first_gap %.2f] $fewest [summary::range_text $last_gap %.2f] $most]
lappend lines ""

lappend lines "## Lowest loss at $search_corner" ""
lassign [summary::span $search_biases] bias_low bias_high
lassign [summary::span $search_duties] duty_low duty_high
lappend lines [format "The analysis searched widths of %s um a switch, duties of %s to %s in steps of %s and biases of %s to %s V in steps of %s V at %s, with a swing of %.3f V (k = %.3f at %.2f V). The lowest predicted loss is %.2f dB at %d um a switch, duty %s and bias %s V." \
    [join $search_widths ", "] $duty_low $duty_high [summary::step $search_duties] \
    $bias_low $bias_high [summary::step $search_biases] $search_corner $search_swing $search_ratio $search_vdd \
    [dict get $best cl] [dict get $best width] [dict get $best duty] [dict get $best bias]]
lappend lines ""
lappend lines "[summary::edge_sentence duty [dict get $best duty] $search_duties] [summary::edge_sentence bias [dict get $best bias] $search_biases { V}] [summary::edge_sentence width [dict get $best width] $search_widths { um}]"
lappend lines ""
lappend lines [format "The device deck at that drive reads %.2f dB, %.2f dB %s the predicted loss and %s the specification's %.0f dB limit of SSB conversion loss." \
    $best_simulated [expr {abs([dict get $best cl] - $best_simulated)}] [expr {$best_simulated < [dict get $best cl] ? "below" : "above"}] \
    [expr {$best_simulated < $limit_db ? "below" : "above"}] $limit_db]
lappend lines ""
lappend lines "| Width a switch (um) | Lowest predicted loss (dB) | Duty | Bias (V) | At the edge of the search |"
lappend lines "|---|---|---|---|---|"
set width_best [dict create]
foreach width $search_widths {
    set entry [summary::least [lmap point $search {expr {[dict get $point width] == $width ? $point : [continue]}}] cl]
    dict set width_best $width $entry
    set edges {}
    foreach {key grid} [list duty $search_duties bias $search_biases] {
        set where [summary::edge [dict get $entry $key] $grid]
        if {$where ne "inside"} { lappend edges "$key, $where" }
    }
    lappend lines [format "| %d | %.2f | %s | %s | %s |" $width [dict get $entry cl] [dict get $entry duty] [dict get $entry bias] \
        [expr {[llength $edges] == 0 ? "no" : [join $edges "; "]}]]
}
set first_width [lindex $search_widths 0]
set last_width [lindex $search_widths end]
set gain [expr {[dict get $width_best $first_width cl] - [dict get $width_best $last_width cl]}]
lappend lines ""
lappend lines [format "Going from %d to %d um a switch %s the lowest predicted loss by %.2f dB." $first_width $last_width \
    [expr {$gain >= 0 ? "lowers" : "raises"}] [expr {abs($gain)}]]
set window [lmap point $search {expr {[dict get $point duty] in $buffer_duties ? $point : [continue]}}]
set window_best [summary::least $window cl]
lassign [summary::span $buffer_duties] window_low window_high
set where [summary::edge [dict get $window_best duty] $buffer_duties]
lappend lines [format "Within the duties of %s to %s that the LO buffer is to make, the lowest predicted loss is %.2f dB at %d um, duty %s (%s) and bias %s V, %.2f dB above the search's lowest." \
    $window_low $window_high [dict get $window_best cl] [dict get $window_best width] [dict get $window_best duty] \
    [dict get {lowest "the narrowest of that range" highest "the widest of that range" inside "inside that range"} $where] \
    [dict get $window_best bias] [expr {[dict get $window_best cl] - [dict get $best cl]}]]
lappend lines ""
lappend lines "The search and the decks hold only the ideal drive and the pair with its 5 pF hold cap. The LO buffer, the coupling caps and the bias resistors are not in them, and neither is mismatch."
files::write $report/analysis.md "[join $lines \n]\n"

# plot, two panels
set data {}
foreach point $points {
    lappend data [format "%s %s %s %d %d" [dict get $point predicted] [dict get $point device] [dict get $point table] \
        [expr {[dict get $point corner] eq "tt" ? 0 : 1}] [expr {[dict get $point group] eq "half"}]]
}
files::write build/analysis/points.txt "[join $data \n]\n"

proc loss_range {points step} {
    set values {}
    foreach point $points {
        lappend values {*}[dict values [dict filter $point key predicted device table]]
    }
    lassign [summary::span $values] low high
    return [list [expr {$step * floor($low / $step - 0.5)}] [expr {$step * ceil($high / $step + 0.5)}]]
}

# one gnuplot panel
proc loss_panel {title range filter} {
    lassign $range low high
    set data "'build/analysis/points.txt' using 1"
    return [list \
        "set title '$title'" \
        "set xrange \[$low:$high\]" \
        "set yrange \[$low:$high\]" \
        "plot '+' using 1:(\$1 - $::agreement_db):(\$1 + $::agreement_db) with filledcurves fc 'gray' fs transparent solid 0.3 noborder title 'within $::agreement_db dB of equal', \\" \
        "  x title 'equal' lc 'gray40' lw 1.5, \\" \
        "  $data:(\$4 == 0 && $filter ? \$2 : 1/0) title 'device deck, tt' pt 7 ps 1.3 lc 'blue', \\" \
        "  $data:(\$4 == 1 && $filter ? \$2 : 1/0) title 'device deck, ss\\_1v10' pt 5 ps 1.3 lc 'red', \\" \
        "  $data:($filter ? \$3 : 1/0) title 'table deck, both corners' pt 6 ps 1.5 lc 'black'"]
}

set operating [lmap point $points {expr {[dict get $point group] eq "half" ? [continue] : $point}}]
set plot [join [list \
    "set terminal pngcairo size 1200,620 font 'DejaVu Sans,14'" \
    "set output '$report/analysis.png'" \
    "set multiplot layout 1,2 title '[string map {_ \\_} "Conversion loss, analysis against ngspice ($target, commit $commit)"]'" \
    "set size ratio -1" \
    "set xlabel 'predicted (dB)'" \
    "set ylabel 'simulated (dB)'" \
    "set key bottom right opaque box Left reverse" \
    "set grid" \
    "set samples 400" \
    {*}[loss_panel "pulses below 50 % duty, and sines" [loss_range $operating 1.0] "\$5 == 0"] \
    "unset key" \
    {*}[loss_panel "every point, 50 % duty included" [loss_range $points 10.0] 1] \
    "unset multiplot"] \n]
files::write build/analysis/plot.gp "$plot\n"
results::plot build/analysis/plot.gp
results::publish $report {analysis.md analysis.png} doc/results
puts "study: wrote doc/results/analysis.md and doc/results/analysis.png"
