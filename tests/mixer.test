# Planted cases of the mixer's LO drive testbench, run outside the sign-off on a patched copy

source benches/lib/drive.tcl

# ss_1v10 as the sign-off configuration defines it: ss devices, high resistors and caps, 85 C, 1.1 V
proc mixer_models {} {
    set kit $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set lines {".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"}
    foreach file {continuous/parameters_fet_ss.spice continuous/parameters_res_high.spice
        continuous/parameters_cap_high.spice continuous/models_global.spice continuous/models_fet.spice
        continuous/models_resistors.spice continuous/models_capacitors.spice corners/ss.spice
        rescap/res_high__cap_high.spice rescap/res_high__cap_high__lin.spice} {
        lappend lines ".include $kit/$file"
    }
    lappend lines ".temp 85" ".param vdd=1.1"
    return [join $lines \n]
}

# Runs benches/lodrive.sp on the block with a fault patch applied, and returns its figures
proc mixer_drive {patch} {
    set dir [file normalize build/tests/mixer/[file rootname [file tail $patch]]]
    file delete -force $dir
    file mkdir $dir/blocks/shm2x
    file copy blocks/shm2x/shm2x.spice $dir/blocks/shm2x/
    set status [catch {exec patch -d $dir -p1 -i [file normalize $patch]} output]
    if {$status} { error "the patch $patch does not apply: $output" }

    set channel [open $dir/blocks/shm2x/shm2x.spice r]
    set schematic [read $channel]
    close $channel
    set view [file normalize build/views/spice/cuapair_swpair_w120.spice]
    if {![file exists $view]} { error "no view $view; make cells first" }
    set schematic [string map [list "build/views/spice/cuapair_swpair_w120.spice" $view] $schematic]

    set channel [open benches/lodrive.sp r]
    set bench [read $channel]
    close $channel
    set deck "* lodrive on $patch at ss_1v10\n[mixer_models]\n$schematic\n[join [lrange [split $bench \n] 1 end] \n]"
    set channel [open $dir/run.sp w]
    puts $channel $deck
    close $channel

    set status [catch {exec sh -c "cd $dir && ngspice -b run.sp > run.log 2>&1"} output]
    if {$status} { error "ngspice failed on $dir/run.sp: $output" }
    return [drive::measure $dir/drive.txt]
}

named_test settle-tenfold "gate bias resistors ten times their value fail the settling row at ss_1v10" -body {
    set figures [mixer_drive tests/faults/slow_gate_bias.patch]
    expr {[dict get $figures settle_mv] > 2.0 ? "caught" : "settle_mv [format %.3f [dict get $figures settle_mv]]"}
} -result caught

