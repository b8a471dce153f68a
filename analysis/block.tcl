# The block's conversion loss at tt against the conductance analysis at the drive its gates see

set here [file dirname [file normalize [info script]]]
source [file join $here gates.tcl]
source [file join $here results.tcl]
cd [file dirname $here]

set corner tt
set target "make analysis"
set work build/analysis/block
set sim $work/sim

results::require block {signoff ngspice git}
set commit [results::commit]
set config [config::load $results::configuration]
set switch [gates::block_pair $config]
set fingers [dict get $switch fingers]
set report [results::stage $work/report]

# record at the corner
set arguments [list --corner $corner --schematic --samples 0]
results::simulate $sim $work/sim.log {*}$arguments
set run [results::run $sim $corner {cl_db duty_a duty_b}]
set figures [dict get $run figures]
set record [spectrum::read [dict get $run record]]
set time [dict get $record time]
set gate_a [drive::finite $record gate_a]
set gate_b [drive::finite $record gate_b]

# conductance table at the corner
set table [gates::table $work/$corner [config::entry $config corner $corner] $switch]

# trapezoid of each gate
set drives {}
foreach name {gate_a gate_b} samples [list $gate_a $gate_b] duty [list [dict get $figures duty_a] [dict get $figures duty_b]] {
    lassign [gates::levels $samples] low high bias
    lassign [gates::edges $time $samples] rise fall
    dict set drives $name [dict create low $low high $high bias $bias rise $rise fall $fall duty $duty]
}
set a [dict get $drives gate_a]
set trapezoid [dict create shape pulse duty [dict get $a duty] \
    edge [expr {([dict get $a rise] + [dict get $a fall]) / 2.0 / 0.8}] \
    swing [expr {[dict get $a high] - [dict get $a low]}] bias [dict get $a bias]]

# loss from the trapezoid and from the record
set predicted [dict get [conductance::predict $table $trapezoid $fingers $fingers] cl_db]
# Edges read long on the record's grid (analysis/gates.tcl), so the loss is also predicted with
# edges 20 % shorter.
set shorter [dict replace $trapezoid edge [expr {0.8 * [dict get $trapezoid edge]}]]
set predicted_shorter [dict get [conductance::predict $table $shorter $fingers $fingers] cl_db]
set terms [gates::recorded_terms $table $gate_a $gate_b $fingers [expr {2 * $conductance::sidebands}]]
set from_record [conductance::loss $terms $conductance::f_if2x 2]
set block [dict get $figures cl_db]

set difference [expr {$predicted - $block}]
set verdict [expr {abs($difference) <= $summary::agreement_db ? "within" : "outside"}]

# report
set lines {}
lappend lines "# The block's conversion loss against the conductance analysis"
lappend lines ""
lappend lines "[results::written_by $target analysis/block.tcl $commit] Every figure below is computed by that run."
lappend lines ""
lappend lines [format "The run simulates the conversion testbench (`benches/conversion.sp`) on the schematic of `cuapair_shm2x` at %s with no mismatch (`signoff sim %s conversion %s --out %s`), and reads the two switch gates from its coherent record. The conductance analysis (`analysis/conductance.tcl`) then predicts the loss of the pair, %d fingers a switch as in `%s`, with the g(VGS) table of one finger at %s, a %g ohm source, %g kohm and %g pF at IF, and %d sidebands each way." \
    $corner $results::configuration [join $arguments] $sim $fingers [dict get $switch name] $corner \
    $conductance::source_ohm [expr {$conductance::load_ohm / 1e3}] [expr {$conductance::hold_farad * 1e12}] $conductance::sidebands]
lappend lines ""
lappend lines "## The drive the gates see"
lappend lines ""
lappend lines "| Gate | Low (V) | High (V) | Mean (V) | Duty at half swing | Rise 10-90 % (ps) | Fall 90-10 % (ps) |"
lappend lines "|---|---|---|---|---|---|---|"
foreach name {gate_a gate_b} {
    set d [dict get $drives $name]
    lappend lines [format "| %s | %.3f | %.3f | %.3f | %.4f | %.1f | %.1f |" [string map {gate_ ""} $name] \
        [dict get $d low] [dict get $d high] [dict get $d bias] [dict get $d duty] \
        [expr {[dict get $d rise] * 1e12}] [expr {[dict get $d fall] * 1e12}]]
}
lappend lines ""
lappend lines [format "The trapezoid of the analysis takes gate A's duty, its swing from least to greatest (%.3f V), its mean as the bias, and a linear edge of %.1f ps, the mean of its rise and fall times divided by 0.8. Gate B is the same trapezoid half a period later." \
    [dict get $trapezoid swing] [expr {[dict get $trapezoid edge] * 1e12}]]
lappend lines ""
lappend lines [format "The edges are read on the record's %.1f ps grid, where an edge of a few steps reads long: a linear 100 ps edge reads about 95 ps instead of 80 ps from 10 to 90 %%. With edges 20 %% shorter the trapezoid's loss is %.2f dB, %+.2f dB from the figure below." \
    [expr {$spectrum::step * 1e12}] $predicted_shorter [expr {$predicted_shorter - $predicted}]]
lappend lines ""
lappend lines "## Loss"
lappend lines ""
lappend lines "| Source | Conversion loss (dB) | Minus the block (dB) |"
lappend lines "|---|---|---|"
lappend lines [format "| the block, conversion testbench | %.2f | |" $block]
lappend lines [format "| analysis, trapezoid of the record's duty, swing, bias and edges | %.2f | %+.2f |" $predicted [expr {$predicted - $block}]]
lappend lines [format "| analysis, the record's own gate waveforms | %.2f | %+.2f |" $from_record [expr {$from_record - $block}]]
lappend lines ""
lappend lines [format "The trapezoid prediction is %.2f dB from the block, %s the %.1f dB agreement that the conversion testbench's second source asks for." \
    [expr {abs($difference)}] $verdict $summary::agreement_db]
lappend lines [format "Replacing the trapezoid by the recorded waveforms moves the prediction by %+.2f dB, which is the part of the difference that the trapezoid's shape explains. The rest, %+.2f dB, does not come from the drive's shape. The analysis takes each switch as a conductance that follows its gate with no charge, so the gate-drain and gate-source capacitances, the junction capacitances at RF and IF, and the on-resistance's dependence on the drain and source voltages are not in it, and it holds [format %g [expr {$conductance::hold_farad * 1e12}]] pF at IF where the block has its MIM hold cap and the switches' junctions. The conductance study (Conductance analysis against ngspice, its table of predicted against simulated loss) finds a difference of the same sign between the analysis and the kit's devices driven by exact pulses." \
    [expr {$from_record - $predicted}] [expr {$from_record - $block}]]
files::write $report/block.md "[join $lines \n]\n"
results::publish $report block.md doc/results
puts [format "block: loss %.2f dB, trapezoid %.2f dB, recorded drive %.2f dB; wrote doc/results/block.md" $block $predicted $from_record]
if {$verdict ne "within"} {
    puts stderr [format "block: the analysis is %.2f dB from the block, more than %.1f dB" [expr {abs($difference)}] $summary::agreement_db]
    exit 1
}
