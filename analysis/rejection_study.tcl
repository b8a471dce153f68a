# The 1x rejection over the sign-off's mismatch samples, against what the gates' skew and width predict

set here [file dirname [file normalize [info script]]]
source [file join $here rejection.tcl]
source [file join $here gates.tcl]
source [file join $here results.tcl]
cd [file dirname $here]

set work build/rejection
set sim $work/sim
set kept $work/samples.txt
set cores 3
set figure_names {rej1x_db lo_iso_db duty_a duty_b skew_ps width_ps}
# sigma model draw
set model_sets 1000
set model_seed 20261223

# arguments and tools
set reuse [expr {$argv eq "--reuse"}]
if {!$reuse && [llength $argv] > 0} {
    puts stderr "usage: tclsh analysis/rejection_study.tcl ?--reuse?"
    exit 1
}
set target [expr {$reuse ? "make rejection REUSE=1" : "make rejection"}]
set script [string trim "analysis/rejection_study.tcl $argv"]
results::require rejection [expr {$reuse ? {gnuplot git} : {signoff ngspice gnuplot git}}]
if {$reuse && ![file isfile $kept]} {
    puts stderr "rejection: no $kept from an earlier whole run to reuse"
    exit 1
}
set commit [results::commit]

# rejection row and switch pair
set config [config::load $results::configuration]
set row [config::entry $config spec rej1x]
set corners [config::get $row corners]
set samples [config::get $row samples]
set limit_db [config::get $row min]
set switch [gates::block_pair $config]
set fingers [dict get $switch fingers]
set arguments [list --corner [join $corners ,] --schematic --samples $samples]

set report [results::stage $work/report]

# samples of every corner
if {!$reuse} {
    puts "rejection: [llength $corners] corners of $samples samples in $sim"
    results::simulate $sim $work/sim.log -j $cores {*}$arguments

    # every run, before any table
    set runs [dict create]
    foreach corner $corners {
        for {set n 1} {$n <= $samples} {incr n} {
            dict set runs $corner $n [results::run $sim $corner $figure_names $n]
        }
    }

    set data [dict create]
    foreach corner $corners {
        # finger table, no mismatch
        set table [gates::table $work/$corner [config::entry $config corner $corner] $switch]
        set rows {}
        for {set n 1} {$n <= $samples} {incr n} {
            set run [dict get $runs $corner $n]
            set sample [dict filter [dict get $run figures] key {*}$figure_names]
            dict set sample n $n
            set duty [expr {([dict get $sample duty_a] + [dict get $sample duty_b]) / 2.0}]
            dict set sample both [rejection::predict [dict get $sample skew_ps] [dict get $sample width_ps] $duty]
            dict set sample skew_only [rejection::predict [dict get $sample skew_ps] 0.0 $duty]
            dict set sample width_only [rejection::predict 0.0 [dict get $sample width_ps] $duty]

            # analysis on the recorded gates
            set record [spectrum::read [dict get $run record]]
            set terms [gates::recorded_terms $table [drive::finite $record gate_a] [drive::finite $record gate_b] \
                $fingers [expr {2 * $conductance::sidebands}]]
            set cl1 [conductance::loss $terms $conductance::f_if1x 1]
            set cl [conductance::loss $terms $conductance::f_if2x 2]
            if {$cl1 eq "inf" || $cl eq "inf"} {
                error "sample $n at $corner: the analysis finds no [expr {$cl eq "inf" ? "2x" : "1x"}] conversion"
            }
            dict set sample waveforms [expr {$cl1 - $cl}]
            lappend rows $sample
        }
        dict set data $corner $rows
    }
    set origin [dict create target $target commit $commit]
    files::write $kept [dict create origin $origin corners $data]
} else {
    lassign [rejection::kept $kept $corners $samples] origin data
}

proc column {rows key} {
    return [lmap row $rows {dict get $row $key}]
}

# statistics and fit of each prediction
set summary [dict create]
set statistics [dict create]
foreach corner $corners {
    set rows [dict get $data $corner]
    set measured [column $rows rej1x_db]
    set entry [dict create mean [rejection::mean $measured] sigma [rejection::sigma $measured] \
        statistic [rejection::statistic $measured]]
    foreach model {both skew_only width_only waveforms} {
        set predicted [column $rows $model]
        if {"inf" in $predicted} {
            error "a sample at $corner has no skew and no width difference, so no prediction"
        }
        dict set entry $model [dict create statistic [rejection::statistic $predicted] \
            r [rejection::correlation $measured $predicted] rms [rejection::rms $measured $predicted]]
    }
    dict set entry lo_iso [rejection::statistic [column $rows lo_iso_db]]
    # model of the drive's sigmas
    set sigma_skew [rejection::sigma [column $rows skew_ps]]
    set sigma_width [rejection::sigma [column $rows width_ps]]
    set duty [rejection::mean [concat [column $rows duty_a] [column $rows duty_b]]]
    dict set entry sigma_skew $sigma_skew
    dict set entry sigma_width $sigma_width
    dict set entry model [rejection::model_statistic $sigma_skew $sigma_width $duty $model_sets $samples $model_seed]
    dict set summary $corner $entry
    dict set statistics $corner [dict get $entry statistic]
}
set worst [dict get [summary::least [lmap corner $corners {
    dict create corner $corner statistic [dict get $statistics $corner]}] statistic] corner]

# report
set lines {}
lappend lines "# 1x rejection over mismatch"
lappend lines ""
set kept_by ""
if {$reuse} {
    set kept_by [format " Its samples were kept by `%s` at commit %s." [dict get $origin target] [dict get $origin commit]]
}
lappend lines "[results::written_by $target $script $commit]$kept_by Every figure below is computed from the conversion testbench on the schematic of `cuapair_shm2x` with $samples mismatch samples at each corner of the rej1x row (`signoff sim $results::configuration conversion [join $arguments] --out $sim`, the samples and seeds of the sign-off run)."
lappend lines ""
lappend lines [format "Each sample's rejection is predicted from its gates' skew dt and width difference dw as %g dB - 20 log10(|e| / %g ps) with e = dt + j dw / (2 tan(pi D)), D the mean duty of the two gates. The prediction holds the switches matched and takes only the gates' timing, so it reads high where the switches themselves, the coupling caps or anything else adds a 1x term. The duty difference of A and B is dw over the %g ns period, so it carries the same information as dw." \
    $rejection::reference_db $rejection::reference_ps [expr {1e9 / $conductance::f_lo}]]
lappend lines ""
lappend lines "## Statistic at each corner"
lappend lines ""
lappend lines "| Corner | Mean (dB) | Sigma (dB) | Mean - 3 sigma (dB) | Predicted from skew and width (dB) | Predicted from the gate waveforms (dB) | r, skew and width | r, skew alone | r, width alone | r, gate waveforms | rms error, skew and width (dB) | rms error, gate waveforms (dB) | lo_iso mean - 3 sigma (dB) |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    set e [dict get $summary $corner]
    lappend lines [format "| %s | %.2f | %.2f | %.2f | %.2f | %.2f | %.3f | %.3f | %.3f | %.3f | %.2f | %.2f | %.2f |" $corner \
        [dict get $e mean] [dict get $e sigma] [dict get $e statistic] [dict get $e both statistic] \
        [dict get $e waveforms statistic] [dict get $e both r] [dict get $e skew_only r] [dict get $e width_only r] \
        [dict get $e waveforms r] [dict get $e both rms] [dict get $e waveforms rms] [dict get $e lo_iso]]
}
lappend lines ""
lappend lines "## What the drive's sigmas predict"
lappend lines ""
lappend lines "The same model, fed not with each sample's own skew and width difference but with normal draws of the corner's measured sigmas at its mean duty, gives the statistic that those sigmas predict for a set of $samples samples: the median and the 10th and 90th percentiles over $model_sets sets (Tcl's generator, seed $model_seed)."
lappend lines ""
lappend lines "| Corner | Skew sigma (ps) | Width difference sigma (ps) | Predicted mean - 3 sigma, median (dB) | 10th to 90th percentile (dB) | Measured mean - 3 sigma (dB) |"
lappend lines "|---|---|---|---|---|---|"
foreach corner $corners {
    set e [dict get $summary $corner]
    lassign [dict get $e model] median low high
    lappend lines [format "| %s | %.2f | %.2f | %.2f | %.2f to %.2f | %.2f |" $corner [dict get $e sigma_skew] \
        [dict get $e sigma_width] $median $low $high [dict get $e statistic]]
}
lappend lines ""
lappend lines "The last prediction of the first table runs the conductance analysis (\`analysis/conductance.tcl\`) on each sample's own recorded gate waveforms, with the g(VGS) table of one finger at the corner's process and temperature and both switches matched, $fingers fingers a switch as in \`[dict get $switch name]\`: the 1x loss at 15 MHz minus the 2x loss at 10 MHz. It sees each gate's whole pulse, so a width difference that comes from unequal edges counts only as far as it changes the switches' conductance."
lappend lines ""
set w [dict get $summary $worst]
lappend lines [format "The least statistic is %.2f dB at %s, %.2f dB above the %.0f dB limit." \
    [dict get $w statistic] $worst [expr {[dict get $w statistic] - $limit_db}] $limit_db]

# best prediction and the gaps
set explained {}
foreach corner $corners {
    set e [dict get $summary $corner]
    set best [dict get [summary::least [lmap model {both skew_only width_only waveforms} {
        dict create model $model r [expr {-[dict get $e $model r]}]}] r] model]
    dict incr explained $best
}
set names {both "skew and width together" skew_only "skew alone" width_only "width difference alone" waveforms "the gate waveforms"}
set counts {}
dict for {model count} $explained {
    lappend counts "[dict get $names $model] at [expr {$count == [llength $corners] ? "every corner" : "$count of the [llength $corners] corners"}]"
}
lappend lines "The prediction that follows the samples best (the highest correlation r) is [join $counts {, }]."
set gaps {}
foreach corner $corners {
    lappend gaps [expr {[dict get $summary $corner statistic] - [lindex [dict get $summary $corner model] 0]}]
}
set sorted [lsort -real $gaps]
lappend lines [format "The measured statistic minus the median that the drive's sigmas predict is %+.2f to %+.2f dB over the corners." \
    [lindex $sorted 0] [lindex $sorted end]]
foreach model {both waveforms} {
    set gaps {}
    foreach corner $corners {
        set e [dict get $summary $corner]
        lappend gaps [expr {[dict get $e statistic] - [dict get $e $model statistic]}]
    }
    set sorted [lsort -real $gaps]
    set large {}
    foreach corner $corners gap $gaps {
        if {abs($gap) > 3.0} { lappend large [format "%s (%+.2f dB)" $corner $gap] }
    }
    lappend lines [format "The measured statistic minus the one predicted from %s is %+.2f to %+.2f dB over the corners; %s." \
        [dict get {both "skew and width" waveforms "the gate waveforms"} $model] [lindex $sorted 0] [lindex $sorted end] \
        [expr {[llength $large] == 0 ? "no corner differs by more than 3 dB" : "over 3 dB at [join $large {, }]"}]]
}
lappend lines ""
lappend lines "## Samples at $worst"
lappend lines ""
lappend lines "!\[Histogram of rej1x_db at $worst, made by $target at commit $commit\](rejection.png)"
lappend lines ""
lappend lines "| Sample | Skew (ps) | Width difference (ps) | Duty A - B (1e-3) | rej1x (dB) | From skew and width (dB) | Skew alone (dB) | Width alone (dB) | From the gate waveforms (dB) |"
lappend lines "|---|---|---|---|---|---|---|---|---|"
foreach row [dict get $data $worst] {
    lappend lines [format "| %d | %+.2f | %+.2f | %+.3f | %.2f | %.2f | %.2f | %.2f | %.2f |" [dict get $row n] \
        [dict get $row skew_ps] [dict get $row width_ps] \
        [expr {1e3 * ([dict get $row duty_a] - [dict get $row duty_b])}] \
        [dict get $row rej1x_db] [dict get $row both] [dict get $row skew_only] [dict get $row width_only] [dict get $row waveforms]]
}
files::write $report/rejection.md "[join $lines \n]\n"

# histogram of the worst corner, 2 dB bins
set statistic [dict get $w statistic]
files::write $work/worst.txt "[join [column [dict get $data $worst] rej1x_db] \n]\n"
set plot [join [list \
    "set terminal pngcairo size 900,540 font 'DejaVu Sans,14'" \
    "set output '$report/rejection.png'" \
    "set title '[string map {_ \\_} "rej1x_db at $worst, $samples mismatch samples ($target, commit $commit)"]'" \
    "set xlabel '1x rejection (dB)'" \
    "set ylabel 'samples in each 2 dB bin'" \
    "set style fill solid 0.5" \
    "set boxwidth 1.8" \
    "set grid ytics" \
    "set key top right opaque box" \
    "set offsets 0, 0, graph 0.45, 0" \
    "set yrange \[0:*\]" \
    "set arrow from $limit_db, graph 0 to $limit_db, graph 1 nohead lc 'red' dt 2 lw 2" \
    "set arrow from $statistic, graph 0 to $statistic, graph 1 nohead lc 'black' dt 3 lw 2" \
    "set xrange \[[expr {min($limit_db, $statistic) - 5}]:*\]" \
    "bin(x) = 2.0 * floor(x / 2.0) + 1.0" \
    "plot '$work/worst.txt' using (bin(\$1)):(1) smooth frequency with boxes title 'samples' lc 'blue', \\" \
    "  keyentry with lines lc 'red' dt 2 lw 2 title '[format {limit, %.0f dB} $limit_db]', \\" \
    "  keyentry with lines lc 'black' dt 3 lw 2 title '[format {mean - 3 sigma, %.2f dB} $statistic]'"] \n]
files::write $work/plot.gp "$plot\n"
results::plot $work/plot.gp
results::publish $report {rejection.md rejection.png} doc/results
puts [format "rejection: least statistic %.2f dB at %s; wrote doc/results/rejection.md and doc/results/rejection.png" $statistic $worst]
