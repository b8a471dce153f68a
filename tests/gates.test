# Gate drive, switch pair and g(VGS) table of the studies

source analysis/gates.tcl

proc gates_record {deck} {
    set dir $::scratch/gates
    file mkdir $dir
    set status [catch {exec sh -c "cd $dir && ngspice -b [file normalize tests/cases/$deck.sp]" 2>@1} output]
    if {$status} { error "ngspice failed on $deck.sp: $output" }
    return [spectrum::read $dir/$deck.txt]
}

proc gates_edges {deck column} {
    set record [gates_record $deck]
    return [gates::edges [dict get $record time] [drive::finite $record $column]]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A linear edge of T takes 0.8 T from 10 % to 90 %. On the 48.8 ps grid a crossing near the bend
# of an edge is placed a few ps off, so the cases allow 6 ps, where a swapped rise and fall would
# be 160 ps off.
named_test gates-edges-slow-rise "a 400 ps rise and a 200 ps fall read 320 ps and 160 ps" -body {
    lassign [gates_edges gates_slow_rise gate_a] rise fall
    list [near [expr {$rise * 1e12}] 320.0 6.0] [near [expr {$fall * 1e12}] 160.0 6.0]
} -result {1 1}

named_test gates-edges-slow-fall "a 200 ps rise and a 400 ps fall read 160 ps and 320 ps" -body {
    lassign [gates_edges gates_slow_fall gate_a] rise fall
    list [near [expr {$rise * 1e12}] 160.0 6.0] [near [expr {$fall * 1e12}] 320.0 6.0]
} -result {1 1}

# 100 ps edges (80 ps from 10 to 90 %) read long by less than 20 ps
named_test gates-edges-short "100 ps edges read between 80 and 100 ps" -body {
    lassign [gates_edges gates_trapezoid gate_a] rise fall
    list [expr {$rise >= 80e-12 && $rise <= 100e-12}] [expr {$fall >= 80e-12 && $fall <= 100e-12}]
} -result {1 1}

named_test gates-edges-dead "a gate with no pulse fails" -body {
    set dir $::scratch/drive
    file mkdir $dir
    exec sh -c "cd $dir && ngspice -b [file normalize tests/cases/drive_dead.sp]" 2>@1
    set record [spectrum::read $dir/drive_dead.txt]
    catch {gates::edges [dict get $record time] [drive::finite $record gate_b]} message
    string match "*has no edges to read*" $message
} -result 1

named_test gates-levels-orders "the least and greatest are found wherever they lie" -body {
    list [lrange [gates::levels {0.2 1.3 0.5}] 0 1] [lrange [gates::levels {1.3 0.5 0.2}] 0 1]
} -result {{0.2 1.3} {0.2 1.3}}

named_test gates-terms-trapezoid "a recorded trapezoid gives the analysis' loss within 0.05 dB" -body {
    set record [gates_record gates_trapezoid]
    set table [conductance::read_table tests/cases/gvgs_linear.txt]
    set kmax [expr {2 * $conductance::sidebands}]
    set recorded [conductance::loss [gates::recorded_terms $table \
        [drive::finite $record gate_a] [drive::finite $record gate_b] 16 $kmax] 10e6 2]
    set drive {shape pulse duty 0.2 edge 100e-12 swing 1.0 bias 0.5}
    set analytic [conductance::loss [conductance::terms $table $drive 16 16 $kmax] 10e6 2]
    list [near $recorded $analytic 0.05] [string is double -strict $analytic]
} -result {1 1}

# Gate B at A's own time gives a pair whose conductance repeats at fLO, so it mixes the 215 MHz
# tone with fLO; the anti-phase pair has no term at fLO. A swapped or doubled column would show.
named_test gates-terms-in-phase "two gates in phase mix at fLO, the anti-phase pair does not" -body {
    set record [gates_record gates_trapezoid]
    set table [conductance::read_table tests/cases/gvgs_linear.txt]
    set kmax [expr {2 * $conductance::sidebands}]
    set gate_a [drive::finite $record gate_a]
    set pair [conductance::loss [gates::recorded_terms $table $gate_a [drive::finite $record gate_b] 16 $kmax] 15e6 1]
    set same [conductance::loss [gates::recorded_terms $table $gate_a $gate_a 16 $kmax] 15e6 1]
    list [string is double -strict $same] [expr {$pair eq "inf" || $pair > $same + 40.0}]
} -result {1 1}

set finger {device nfet_01v8_lvt w 7.5 l 0.15}

named_test gates-table "the g(VGS) table at tt rises from off to on" -body {
    set table [gates::table $::scratch/gates/table_tt {process tt temp 27} $finger]
    set off [conductance::lookup $table 0.0]
    set on [conductance::lookup $table 1.2]
    list [expr {$off >= 0.0 && $off < 1e-6}] [expr {$on > 1e-3 && $on < 0.1}]
} -result {1 1}

named_test gates-table-nokit "a process the model library does not have fails" -body {
    file delete -force $::scratch/gates/table_nokit
    list [catch {gates::table $::scratch/gates/table_nokit {process nokit temp 27} $finger} message] \
        [expr {[string match "*ngspice failed*" $message] || [string match "*no conductance table*" $message]}]
} -result {1 1}

named_test gates-table-no-temp "a corner without a temperature fails before ngspice runs" -body {
    file delete -force $::scratch/gates/table_no_temp
    list [catch {gates::table $::scratch/gates/table_no_temp {name tt process tt} $finger} message] $message \
        [file exists $::scratch/gates/table_no_temp/gvgs.log]
} -result {1 {'tt' has no 'temp'} 0}

# switch pair of a block
proc pair_case {name schematic dict} {
    set dir $::scratch/pairs/$name
    file delete -force $dir
    file mkdir $dir/params
    files::write $dir/block.spice $schematic
    if {$dict ne ""} {
        files::write $dir/params/cuapair_swpair_t4.tcl $dict
    }
    return $dir
}

set pair_schematic ".subckt blk RF IF GA GB VSS\nXpair RF IF GA GB VSS cuapair_swpair_t4\n.ends blk\n.include build/views/spice/cuapair_swpair_t4.spice\n"
set pair_dict "# four fingers\nkind swpair\nname cuapair_swpair_t4\ndevice nfet_01v8_lvt\nw 5\nl 0.15\nfingers 4\n"

named_test gates-pair "the pair the schematic places gives its device, finger and count" -body {
    set dir [pair_case one $pair_schematic $pair_dict]
    gates::switch_pair $dir/block.spice $dir/params
} -result {name cuapair_swpair_t4 device nfet_01v8_lvt w 5 l 0.15 fingers 4}

named_test gates-pair-block "the block of signoff/shm2x.toml places the 16-finger pair" -body {
    set pair [gates::block_pair [config::load signoff/shm2x.toml]]
    list [dict get $pair name] [dict get $pair fingers] [dict get $pair device]
} -result {cuapair_swpair_w120 16 nfet_01v8_lvt}

named_test gates-pair-none "a schematic without a switch pair fails" -body {
    set dir [pair_case none ".subckt blk A B\nXr A B VSS sky130_fd_pr__res_high_po w=1 l=2\n.ends blk\n" $pair_dict]
    list [catch {gates::switch_pair $dir/block.spice $dir/params} message] $message
} -result [list 1 "$::scratch/pairs/none/block.spice places 0 switch pairs (), not one"]

named_test gates-pair-two "a schematic with two different pairs fails, naming both" -body {
    set dir [pair_case two "Xa RF IF GA GB VSS cuapair_swpair_t4\nXb RF IF GA GB VSS cuapair_swpair_t8\n" $pair_dict]
    list [catch {gates::switch_pair $dir/block.spice $dir/params} message] $message
} -result [list 1 "$::scratch/pairs/two/block.spice places 2 switch pairs (cuapair_swpair_t4, cuapair_swpair_t8), not one"]

named_test gates-pair-no-dict "a pair without its dict fails" -body {
    set dir [pair_case no_dict $pair_schematic ""]
    list [catch {gates::switch_pair $dir/block.spice $dir/params} message] $message
} -result [list 1 "no params file $::scratch/pairs/no_dict/params/cuapair_swpair_t4.tcl"]

named_test gates-pair-no-fingers "a dict without fingers fails" -body {
    set dir [pair_case no_fingers $pair_schematic [string map {"fingers 4\n" ""} $pair_dict]]
    list [catch {gates::switch_pair $dir/block.spice $dir/params} message] $message
} -result {1 {cuapair_swpair_t4 has no fingers}}

named_test gates-pair-half-finger "a finger count of 4.5 or 0 fails" -body {
    set half [pair_case half $pair_schematic [string map {"fingers 4" "fingers 4.5"} $pair_dict]]
    set none [pair_case zero $pair_schematic [string map {"fingers 4" "fingers 0"} $pair_dict]]
    list [catch {gates::switch_pair $half/block.spice $half/params} message] $message \
        [catch {gates::switch_pair $none/block.spice $none/params}]
} -result {1 {cuapair_swpair_t4 has '4.5' fingers, not a whole number} 1}

named_test gates-pair-word-width "a finger width that is a word fails" -body {
    set dir [pair_case word $pair_schematic [string map {"w 5" "w wide"} $pair_dict]]
    list [catch {gates::switch_pair $dir/block.spice $dir/params} message] $message
} -result {1 {'wide' is not a number}}
