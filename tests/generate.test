# The generator in Magic, run through make on a scratch copy of the project

proc scratch {name cases} {
    set dir $::scratch/$name
    file delete -force $dir
    file mkdir $dir/params
    file copy cells $dir/cells
    file copy Makefile $dir/Makefile
    foreach case $cases {
        file copy tests/cases/$case.tcl $dir/params/$case.tcl
    }
    return $dir
}

proc run_make {dir args} {
    set status [catch {exec make -C $dir {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "make did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc views_of {dir name} {
    set found {}
    foreach path [list build/mag/$name.mag build/views/spice/$name.spice build/views/lef/$name.lef] {
        if {[file exists $dir/$path]} { lappend found $path }
    }
    return $found
}

# every file under the named folders of a scratch copy
proc files_under {dir args} {
    set found {}
    set pending {}
    foreach folder $args { lappend pending $dir/$folder }
    while {[llength $pending]} {
        set pending [lassign $pending current]
        foreach path [glob -nocomplain -directory $current *] {
            if {[file isdirectory $path]} {
                lappend pending $path
            } else {
                lappend found [string range $path [string length $dir/] end]
            }
        }
    }
    return [lsort $found]
}

# A kit folder for PDK_ROOT in the scratch folder, holding the given magicrc text, or nothing
proc kit_folder {name {magicrc ""}} {
    set folder [file normalize $::scratch/$name]
    file delete -force $folder
    file mkdir $folder
    if {$magicrc ne ""} {
        file mkdir $folder/sky130A/libs.tech/magic
        set channel [open $folder/sky130A/libs.tech/magic/sky130A.magicrc w]
        puts $channel $magicrc
        close $channel
    }
    return $folder
}

# bad dicts stop make with the generator's message and leave no view behind
foreach {case message} {
    cuapair_swpair_unknown_key "unknown key 'colour'"
    cuapair_swpair_nokit       "device 'nokit' is not a device of the kit"
    cuapair_swpair_narrow      "least width of 0.42 um"
    cuapair_swpair_short       "least length of 0.15 um"
    cuapair_swpair_count       "has 4 fingers of A, but fingers is 3"
    cuapair_swpair_oddrows     "a 2D common centroid needs an even row count"
} {
    named_test generate-refuses-[string range $case 15 end] "make fails on $case and writes none of its views" -body {
        set dir [scratch [string range $case 15 end] [list $case]]
        lassign [run_make $dir cells] status output
        list [expr {$status != 0}] [string match "*$message*" $output] [views_of $dir $case]
    } -result {1 1 {}}
}

named_test generate-refuses-diffpair "make refuses a kind that is not built yet and writes none of its views" -body {
    set dir [scratch diffpair {cuapair_diffpair_early}]
    lassign [run_make $dir cells] status output
    list [expr {$status != 0}] [string match "*kind 'diffpair' is not built yet (built: swpair ring)*" $output] \
        [views_of $dir cuapair_diffpair_early]
} -result {1 1 {}}

named_test generate-missing-params "make fails for a cell with no params file" -body {
    set dir [scratch missing {}]
    lassign [run_make $dir build/mag/cuapair_swpair_absent.mag] status output
    list [expr {$status != 0}] [views_of $dir cuapair_swpair_absent]
} -result {1 {}}

named_test generate-missing-params-direct "the generator itself fails for a cell with no params file" -body {
    set dir [scratch missing_direct {}]
    set magicrc $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
    set status [catch {
        exec env CUAPAIR_CELL=cuapair_swpair_absent sh -c "cd $dir && magic -dnull -noconsole -rcfile $magicrc cells/generate.tcl" 2>@1
    } output]
    list $status [string match "*no params file params/cuapair_swpair_absent.tcl*" $output]
} -result {1 1}

named_test generate-clears-stale "a refused dict removes views left by an earlier build" -body {
    set dir [scratch stale {cuapair_swpair_count}]
    foreach path {build/mag build/views/spice build/views/lef} { file mkdir $dir/$path }
    foreach path {build/mag/cuapair_swpair_count.mag build/views/spice/cuapair_swpair_count.spice build/views/lef/cuapair_swpair_count.lef} {
        close [open $dir/$path w]
    }
    lassign [run_make $dir -B cells] status output
    list [expr {$status != 0}] [views_of $dir cuapair_swpair_count]
} -result {1 {}}

named_test generate-example "the example dict gives three views with 8 fingers a switch and 4 dummies" -body {
    set dir [scratch example {cuapair_swpair_example}]
    lassign [run_make $dir cells] status output
    set channel [open $dir/build/views/spice/cuapair_swpair_example.spice]
    set spice [read $channel]
    close $channel
    set channel [open $dir/build/views/lef/cuapair_swpair_example.lef]
    set lef [read $channel]
    close $channel
    list $status [llength [views_of $dir cuapair_swpair_example]] \
        [regexp -all -line {^XA\d+ D GA S VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15$} $spice] \
        [regexp -all -line {^XB\d+ D GB S VSS } $spice] \
        [regexp -all -line {^XDUM\d+ S VSS S VSS } $spice] \
        [regexp -all -line {^  PIN (\S+)$} $lef]
} -result {0 3 8 8 4 5}

# A PDK_ROOT without the kit leaves Magic on its 'minimum' tech; each cell must stop before
# anything is written, with a message that names PDK_ROOT and the magicrc
foreach {case folder magicrc} {
    empty     kit_empty   ""
    absent    kit_absent  ""
    garbled   kit_garbled "tech load \{"
} {
    named_test generate-pdk-$case "make fails with a PDK_ROOT that holds no working sky130A magicrc, naming it, and writes no view" -body {
        set dir [scratch pdk_$case {cuapair_ring_least cuapair_swpair_w1p12}]
        set root [kit_folder $folder $magicrc]
        if {$case eq "absent"} { file delete $root }
        lassign [run_make $dir -k cells PDK_ROOT=$root] status output
        list [expr {$status != 0}] \
            [regexp -all -line {^generate: cuapair_\S+: Magic runs tech 'minimum', not sky130A, .*PDK_ROOT \(.+\).* sky130A/libs\.tech/magic/sky130A\.magicrc} $output] \
            [files_under $dir build/mag build/views]
    } -result {1 2 {}}
}

named_test generate-pdk-stale "a build with an empty PDK_ROOT removes the views of an earlier good build, and the next good build writes them again" -body {
    set dir [scratch pdk_stale {cuapair_ring_least cuapair_swpair_w1p12}]
    set good [lindex [run_make $dir cells] 0]
    set before [llength [files_under $dir build/mag build/views]]
    lassign [run_make $dir -k cells PDK_ROOT=[kit_folder kit_stale]] status output
    set left [files_under $dir build/mag build/views]
    set again [lindex [run_make $dir cells] 0]
    set channel [open $dir/build/mag/cuapair_ring_least.mag]
    set tech [lindex [split [read $channel] \n] 1]
    close $channel
    list $good $before [expr {$status != 0}] [string match "*PDK_ROOT*" $output] $left \
        $again [llength [files_under $dir build/mag build/views]] $tech
} -result {0 6 1 1 {} 0 6 {tech sky130A}}
