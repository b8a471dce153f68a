# The test runner itself

named_test harness-missing-tool "a missing ngspice stops the run with one line that names it" -body {
    set bin $::scratch/harness_bin
    file delete -force $bin
    file mkdir $bin
    foreach tool {tclsh magic make} {
        file link -symbolic $bin/$tool [auto_execok $tool]
    }
    set status [catch {exec env PATH=$bin tclsh tests/run.tcl > $bin/out.txt 2>@1} message options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    set output [string trim [files::read $bin/out.txt]]
    list $code [llength [split $output \n]] [string match "*needs ngspice*" $output]
} -result {2 1 1}
