# The idler testbench at tt, each case's loss and the currents at the RF port, and the same
# terminations in the conductance analysis

set here [file dirname [file normalize [info script]]]
source [file join $here gates.tcl]
source [file join $here results.tcl]
source [file join [file dirname $here] benches lib idler.tcl]
cd [file dirname $here]

set work build/idler
set sim $work/sim
set corner tt

if {[llength $argv] > 0} {
    puts stderr "usage: tclsh analysis/idler_study.tcl"
    exit 1
}
set target "make idler"
set script analysis/idler_study.tcl
results::require idler {signoff ngspice git}
set commit [results::commit]

set config [config::load $results::configuration]
set settle [conversion::settle_limit $results::configuration]
set report [results::stage $work/report]
set pair_limit [config::get [config::entry $config spec idler_pair] max]
set single_limit [config::get [config::entry $config spec idler_single] min]

# signoff sim stops with an error when a row that the bench feeds is missed, so the bench runs from
# a copy of the configuration under build/ without the idler rows, whose figures the post script
# prints all the same
set own [files::read $results::configuration]
foreach row {idler_pair idler_single} {
    set pattern "\\\[\\\[spec\\\]\\\]\nname = \"$row\"\n(?:\[^\n\]+\n)*"
    if {[regexp -all -- $pattern $own] != 1} {
        error "$results::configuration does not hold the row $row once"
    }
    regsub -- $pattern $own "" own
}
set copy $work/shm2x.toml
files::write $copy $own
puts "idler: the four cases at $corner in $sim"
results::simulate_bench $copy idler $sim $work/sim.log --corner $corner --schematic
set folder [file join $sim spec idler $corner]
if {![file isdirectory $folder]} {
    error "$sim holds no run $corner"
}
set printed [results::figures [file join $folder post.log] {dcl_pair_db dcl_single_db}]

# each case's loss, and the block's RF current at the tones of interest: from the source, less
# what the idler branch takes
set spectrum::start [idler::start $idler::deck]
set tones $conversion::tones
set lo [dict get $tones lo]
set if [dict get $tones if2x]
set currents [list $if [expr {$lo - $if}] $lo [expr {$lo + $if}] [expr {2 * $lo - $if}] [expr {2 * $lo}] \
    [expr {2 * $lo + $if}] [expr {3 * $lo - $if}] [expr {3 * $lo + $if}]]
set cases [dict create]
set k 0
foreach name [dict keys $idler::cases] {
    incr k
    set path [file join $folder idler$k.txt]
    set loss [idler::loss $path $name $settle]
    set record [spectrum::read $path]
    set block [lmap s [drive::finite $record rf_open] n [drive::finite $record rf_node] i [drive::finite $record trap_current] {
        expr {($s - $n) / $conversion::source_ohm - $i}
    }]
    set amplitudes [lmap f $currents {spectrum::amplitude $block [conversion::bin $spectrum::shared $f]}]
    dict set cases $name [dict create loss $loss currents $amplitudes path $path]
}
set dcl_pair [expr {abs([dict get $cases pair_open loss] - [dict get $cases pair_short loss])}]
set dcl_single [expr {[dict get $cases single_open loss] - [dict get $cases single_short loss]}]
foreach {name value} [list dcl_pair_db $dcl_pair dcl_single_db $dcl_single] {
    if {abs($value - [dict get $printed $name]) > 1e-4} {
        error [format "the post script printed %s = %s and the records give %.6g" $name [dict get $printed $name] $value]
    }
}

# The conductance analysis with the drive of the pair's record in 50 ohm: a 50 ohm source at every
# sideband, or a short at the sidebands with n odd, for the pair and for switch A alone
set record [spectrum::read [dict get $cases pair_open path]]
set switch [gates::block_pair $config]
set fingers [dict get $switch fingers]
set table [gates::table $work/$corner [config::entry $config corner $corner] $switch]
set time [dict get $record time]
set gate_a [drive::finite $record gate_a]
lassign [gates::levels $gate_a] low high mean
lassign [gates::edges $time $gate_a] rise fall
set pulses [drive::pulses gate_a $time $gate_a]
set trapezoid [dict create shape pulse duty [expr {[drive::width $pulses] / $drive::period}] \
    edge [expr {($rise + $fall) / 2.0 / 0.8}] swing [expr {$high - $low}] bias $mean]

proc idler_source {m f} {
    if {$m % 2} {
        return {0.0 0.0}
    }
    return [list $conductance::source_ohm 0.0]
}
set analysis [dict create]
foreach {name size_b} [list pair $fingers single 0] {
    set terms [conductance::terms $table $trapezoid $fingers $size_b [expr {2 * $conductance::sidebands}]]
    dict set analysis $name open [conductance::loss $terms $conductance::f_if2x 2]
    dict set analysis $name short [conductance::loss $terms $conductance::f_if2x 2 "" idler_source]
}

# report
set lines [list "# Idler terminations of the mixer" "" [results::written_by $target $script $commit] ""]
lappend lines "The idler testbench (`benches/idler.sp`) runs the block at $corner on the schematic with one 410 MHz tone at\
    -30 dBm and the conversion testbench's LO, four ways: the pair as built and a single switch (gate B held at VSS\
    through 1 milliohm by the testbench), each with the RF port's idlers in 50 ohm (the source alone) and shorted. The\
    short is the ideal network `benches/lib/idler_trap.sp` across the port, open at every sideband fIF + n fLO with n\
    even up to |n| = $idler::sidebands and a short at the idlers, the sidebands with n odd, and at every multiple of fLO.\
    Its port check (`benches/lib/idler.tcl`) held at every one of those frequencies in this run."
lappend lines ""
lappend lines "| Case | Conversion loss (dB) |"
lappend lines "|---|---|"
foreach name [dict keys $idler::cases] {
    lappend lines [format "| %s | %.3f |" [string map {_ ", " open "50 ohm"} $name] [dict get $cases $name loss]]
}
lappend lines ""
lappend lines [format "From the idlers shorted to the idlers in 50 ohm the pair's loss changes by %.2f dB (`dcl_pair_db`, at most %g dB asked) and the single switch's rises by %.2f dB (`dcl_single_db`, at least %g dB asked). %s %s" \
    $dcl_pair $pair_limit $dcl_single $single_limit \
    [expr {$dcl_pair <= $pair_limit ? "The pair's row is met." : "The pair's row is not met."}] \
    [expr {$dcl_single >= $single_limit ? "The single switch's row is met." : "The single switch's row is not met."}]]
lappend lines ""
lappend lines "## Currents at the RF port"
lappend lines ""
lappend lines "The block's current at the RF port, the source's current less the idler branch's, read from each record's spectrum (uA, amplitude):"
lappend lines ""
lappend lines "| Case | [join [lmap f $currents {format "%.6g MHz" [expr {$f / 1e6}]}] { | }] |"
lappend lines "|---|[string repeat ---| [llength $currents]]"
foreach name [dict keys $idler::cases] {
    lappend lines "| [string map {_ ", " open "50 ohm"} $name] | [join [lmap a [dict get $cases $name currents] {format %.2f [expr {$a * 1e6}]}] { | }] |"
}
lappend lines ""
lappend lines "## The conductance analysis"
lappend lines ""
lappend lines [format "The conductance analysis (`analysis/conductance.tcl`, %d sidebands, g(VGS) of one finger at %s, no charge) takes gate A's drive from the pair's record in 50 ohm: duty %.4f, swing %.3f V, mean %.3f V and linear edges of %.0f ps. It reads the loss with a 50 ohm source at every sideband, and with a short at every sideband with n odd, for the pair and for switch A alone:" \
    $conductance::sidebands $corner [dict get $trapezoid duty] [dict get $trapezoid swing] [dict get $trapezoid bias] [expr {[dict get $trapezoid edge] * 1e12}]]
lappend lines ""
lappend lines "| Switches | Idlers shorted (dB) | Idlers in 50 ohm (dB) | Change (dB) |"
lappend lines "|---|---|---|---|"
foreach name {pair single} {
    set short [dict get $analysis $name short]
    set open [dict get $analysis $name open]
    lappend lines [format "| %s | %.3f | %.3f | %+.3f |" $name $short $open [expr {$open - $short}]]
}
files::write $report/idler.md "[join $lines \n]\n"
results::publish $report idler.md doc/results
puts [format "idler: dcl_pair %.3f dB, dcl_single %.3f dB; analysis %+.3f and %+.3f dB; wrote doc/results/idler.md" \
    $dcl_pair $dcl_single [expr {[dict get $analysis pair open] - [dict get $analysis pair short]}] \
    [expr {[dict get $analysis single open] - [dict get $analysis single short]}]]
