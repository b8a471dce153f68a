# The RF power sweep at every corner of the configuration beside the sign-off's search, its plot,
# and the point read again from a plain conversion run at tt

set here [file dirname [file normalize [info script]]]
source [file join $here results.tcl]
source [file join [file dirname $here] benches lib compression.tcl]
cd [file dirname $here]

set work build/compression
set sim $work/sim
set search $work/search
set cores 4

# agreement of the search with the sweep, and of the second source with a rise of 1 dB
set search_tolerance_db 0.1
set second_tolerance_db 0.2

if {[llength $argv] > 0} {
    puts stderr "usage: tclsh analysis/compression_study.tcl"
    exit 1
}
set target "make compression"
set script analysis/compression_study.tcl
results::require compression {signoff ngspice gnuplot git}
set commit [results::commit]

set config [config::load $results::configuration]
set corners [config::corner_names $config]
set limit_dbm [config::get [config::entry $config spec p1db] min]
set settle [conversion::settle_limit $results::configuration]
set steps [compression::steps benches/compression_sweep.sp]
set report [results::stage $work/report]

# the sweep and the search at every corner
puts "compression: [llength $corners] corners of [llength $steps] steps in $sim, and the search in $search"
results::simulate_bench $results::configuration compression_sweep $sim $work/sim.log -j $cores --corner [join $corners ,] --schematic
results::simulate_bench $results::configuration compression $search $work/search.log -j $cores --corner [join $corners ,] --schematic

set data [dict create]
foreach corner $corners {
    set folders [dict create]
    foreach {name run bench} [list sweep $sim compression_sweep search $search compression] {
        set folder [file join $run spec $bench $corner]
        if {![file isdirectory $folder]} {
            error "$run holds no run $corner"
        }
        dict set folders $name $folder
    }
    set printed [dict create]
    foreach name {sweep search} {
        dict set printed $name [dict get [results::figures [file join [dict get $folders $name] post.log] p1db_dbm] p1db_dbm]
    }
    set found [compression::table [dict get $folders search] $settle]
    set searched [compression::p1db $found $compression::bracket_db]
    set folder [dict get $folders sweep]
    set table [compression::table $folder $settle]
    if {[llength $table] != [llength $steps]} {
        error "$folder holds [llength $table] steps, not the [llength $steps] of the sweep"
    }
    set point [compression::p1db $table $compression::bracket_db]
    foreach {name value} [list sweep $point search $searched] {
        if {abs($value - [dict get $printed $name]) > 1e-4} {
            error [format "at %s the post script of the %s printed %.4f dBm and its table gives %.4f dBm" \
                $corner $name [dict get $printed $name] $value]
        }
    }
    # the RF node and the gates' low level at the step nearest the point
    set nearest [compression::nearest $table $point]
    set record [spectrum::read [file join $folder compression[expr {$nearest + 1}].txt]]
    set node [lsort -real [drive::finite $record rf_node]]
    set low [expr {min([tcl::mathfunc::min {*}[drive::finite $record gate_a]], [tcl::mathfunc::min {*}[drive::finite $record gate_b]])}]
    dict set data $corner [dict create point $point table $table nearest [lindex $table $nearest 0] \
        node_low [lindex $node 0] node_high [lindex $node end] gate_low $low \
        searched $searched found $found count [compression::count [dict get $folders search]]]
}

# the search against the sweep
set apart {}
foreach corner $corners {
    set entry [dict get $data $corner]
    if {abs([dict get $entry searched] - [dict get $entry point]) > $search_tolerance_db} {
        lappend apart $corner
    }
}

# least point
set worst [compression::least [dict map {corner entry} $data {dict get $entry point}]]

# Second source: the conversion testbench at tt, once as it stands and once with its 410 MHz tone
# at the point that the sweep found at tt, in a copy of the deck and the configuration under build/
set point_tt [dict get $data tt point]
set amplitude [expr {sqrt(8.0 * $conversion::source_ohm * 1e-3 * pow(10.0, $point_tt / 10.0))}]
set tone {Vrf2x rf_tone 0 dc 0 sin(0 20m {f_rf2x} 0 0 0)}
set lines [split [files::read benches/conversion.sp] \n]
if {[llength [lsearch -all -exact $lines $tone]] != 1} {
    error "benches/conversion.sp does not hold the line '$tone' once"
}
set second $work/second
file mkdir $second
set lines [lmap line $lines {
    if {$line eq $tone} {
        set line [format {Vrf2x rf_tone 0 dc 0 sin(0 %.6g {f_rf2x} 0 0 0)} $amplitude]
    }
    string map [list ".include lib/record.sp" ".include [file normalize benches/lib/record.sp]"] $line
}]
files::write $second/conversion.sp [join $lines \n]
set own [files::read $results::configuration]
if {[string first {deck = "benches/conversion.sp"} $own] < 0} {
    error "$results::configuration does not name benches/conversion.sp"
}
files::write $second/shm2x.toml [string map [list {deck = "benches/conversion.sp"} "deck = \"$second/conversion.sp\""] $own]

set losses [dict create]
foreach {name configuration} [list small $results::configuration large $second/shm2x.toml] {
    set run $work/$name
    results::simulate_bench $configuration conversion $run $run.log --corner tt --schematic
    dict set losses $name [dict get [results::run $run tt cl_db] figures cl_db]
}
set rise [expr {[dict get $losses large] - [dict get $losses small]}]
set agrees [expr {abs($rise - 1.0) <= $second_tolerance_db}]

# report
set lines [list "# Input 1 dB compression of the mixer" "" [results::written_by $target $script $commit] ""]
lappend lines "The compression sweep (`benches/compression_sweep.sp`) steps the available power of one 410 MHz tone\
    from -30 dBm to +6 dBm in [llength $steps] steps, each a fresh run with its own coherent record, at each\
    corner of `$results::configuration`, on the schematic with no mismatch. The point is the available power at\
    which the loss first rises 1 dB above its value at -30 dBm, on the line between the two steps that bracket\
    it (`benches/lib/compression.tcl`). The row `p1db` asks for at least [format %g $limit_dbm] dBm."
lappend lines ""
lappend lines "| Corner | P1dB (dBm) | Margin (dB) | Loss at -30 dBm (dB) | Most IF power (dBm) | At RF (dBm) |"
lappend lines "|---|---|---|---|---|---|"
foreach corner $corners {
    set entry [dict get $data $corner]
    set table [dict get $entry table]
    set most [compression::most $table]
    lappend lines [format "| `%s` | %.2f | %.2f | %.2f | %.2f | %.2f |" $corner [dict get $entry point] \
        [expr {[dict get $entry point] - $limit_dbm}] [lindex $table 0 1] {*}$most]
}
lappend lines ""
lappend lines [format "The point is least at `%s`, %.2f dBm." $worst [dict get $data $worst point]]
lappend lines ""
lappend lines "## The sign-off's search"
lappend lines ""
lappend lines "The row `p1db` reads the compression testbench (`benches/compression.sp`), which searches for the point\
    in one run a corner. After the reference at -30 dBm and a step at -12 dBm, each step goes where the line\
    through the last two steps, log10 of the rise against dBm, meets 1 dB, until two steps close around the\
    point bracket it. The same post script reads both testbenches, and it refuses two steps that bracket the\
    point more than [format %g $compression::bracket_db] dB apart."
lappend lines ""
lappend lines "| Corner | Sweep (dBm) | Search (dBm) | Search less sweep (dB) | Steps of the search | Steps that bracket the point (dBm) |"
lappend lines "|---|---|---|---|---|---|"
foreach corner $corners {
    set entry [dict get $data $corner]
    set found [dict get $entry found]
    set k [compression::crossing $found]
    set pair [format "%.3f, %.3f" [lindex $found $k-1 0] [lindex $found $k 0]]
    lappend lines [format "| `%s` | %.3f | %.3f | %+.3f | %d | %s |" $corner [dict get $entry point] \
        [dict get $entry searched] [expr {[dict get $entry searched] - [dict get $entry point]}] \
        [dict get $entry count] $pair]
}
lappend lines ""
if {[llength $apart] == 0} {
    lappend lines [format "The search lies within %.1f dB of the sweep at every corner." $search_tolerance_db]
} else {
    lappend lines [format "The search lies more than %.1f dB from the sweep at %s." $search_tolerance_db \
        [join [lmap corner $apart {string cat "`" $corner "`"}] ", "]]
}
lappend lines ""
lappend lines "At the step nearest the point, the RF node's swing and the lower of the two gates' least voltages, read from that step's record:"
lappend lines ""
lappend lines "| Corner | Step (dBm) | RF node, least (V) | RF node, most (V) | Gates' least (V) | Gates' least minus RF node's least (V) |"
lappend lines "|---|---|---|---|---|---|"
foreach corner $corners {
    set entry [dict get $data $corner]
    lappend lines [format "| `%s` | %.2f | %.3f | %.3f | %.3f | %.3f |" $corner [dict get $entry nearest] \
        [dict get $entry node_low] [dict get $entry node_high] [dict get $entry gate_low] \
        [expr {[dict get $entry gate_low] - [dict get $entry node_low]}]]
}
lappend lines ""
lappend lines "## Second source"
lappend lines ""
lappend lines [format "A copy of the conversion testbench with its 410 MHz tone at %.2f dBm available (%.4f V open circuit), the point found at tt, reads a loss of %.3f dB at tt, against %.3f dB as the testbench stands at -30 dBm: a rise of %.3f dB, where 1 dB within %.1f dB is expected. %s" \
    $point_tt $amplitude [dict get $losses large] [dict get $losses small] $rise $second_tolerance_db \
    [expr {$agrees ? "The two agree." : "The two do not agree."}]]
lappend lines ""
lappend lines "!\[IF power and conversion loss against available RF power at tt and $worst, made by $target at commit $commit\](compression.png)"
files::write $report/compression.md "[join $lines \n]\n"

# plot of tt and the least corner
set plotted [lsort -unique [list tt $worst]]
foreach corner $plotted {
    set rows {}
    foreach row [dict get $data $corner table] {
        lassign $row power loss
        lappend rows [format "%.4f %.4f %.4f" $power $loss [expr {$power - $loss}]]
    }
    files::write $work/$corner.txt "[join $rows \n]\n"
    set rows {}
    foreach row [dict get $data $corner found] {
        lappend rows [format "%.4f %.4f" {*}$row]
    }
    files::write $work/$corner.search.txt "[join $rows \n]\n"
}
set colours {tt blue}
dict set colours $worst red
set ifs {}
set cls {}
set marks {}
foreach corner $plotted {
    set name [string map {_ \\_} $corner]
    set colour [dict get $colours $corner]
    set point [dict get $data $corner point]
    lappend ifs "'$work/$corner.txt' using 1:3 with linespoints pt 7 ps 0.6 lc '$colour' title '$name'"
    lappend cls "'$work/$corner.txt' using 1:2 with linespoints pt 7 ps 0.6 lc '$colour' title '[format {%s, P1dB %.2f dBm} $name $point]'"
    lappend cls "'$work/$corner.search.txt' using 1:2 with points pt 6 ps 1.6 lc '$colour' title '$name, steps of the search'"
    lappend marks "set arrow from $point, graph 0 to $point, graph 1 nohead lc '$colour' dt 3 lw 2"
}
set plot [list \
    "set terminal pngcairo size 900,800 font 'DejaVu Sans,13'" \
    "set output '$report/compression.png'" \
    "set multiplot layout 2,1 title '[string map {_ \\_} "IF power and loss against RF power ($target, commit $commit)"]'" \
    "set grid" \
    "set key top left opaque box" \
    "set xrange \[-31:7\]" \
    "set arrow from $limit_dbm, graph 0 to $limit_dbm, graph 1 nohead lc 'black' dt 2 lw 2" \
    {*}$marks \
    "set ylabel 'IF power at 10 MHz (dBm)'" \
    "plot [join $ifs {, }]" \
    "set key top left opaque box" \
    "set xlabel 'available RF power at 410 MHz (dBm)'" \
    "set ylabel 'conversion loss (dB)'" \
    "plot [join $cls {, }], keyentry with lines lc 'black' dt 2 lw 2 title '[format {limit, %g dBm} $limit_dbm]'" \
    "unset multiplot"]
files::write $work/plot.gp "[join $plot \n]\n"
results::plot $work/plot.gp
results::publish $report {compression.md compression.png} doc/results
puts [format "compression: least point %.2f dBm at %s; second source rise %.3f dB; wrote doc/results/compression.md and doc/results/compression.png" \
    [dict get $data $worst point] $worst $rise]
set status 0
if {!$agrees} {
    puts stderr [format "compression: the second source reads a rise of %.3f dB, not 1 dB within %.1f dB" $rise $second_tolerance_db]
    set status 1
}
if {[llength $apart]} {
    puts stderr [format "compression: the search lies more than %.1f dB from the sweep at %s" $search_tolerance_db [join $apart ", "]]
    set status 1
}
exit $status
