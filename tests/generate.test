# The generator in Magic, on scratch copies of the project

source [file join [file dirname [file dirname [file normalize [info script]]]] lib files.tcl]

proc scratch {name cases} {
    set dir $::scratch/$name
    file delete -force $dir
    file mkdir $dir/params
    file copy cells $dir/cells
    file copy lib $dir/lib
    file copy Makefile $dir/Makefile
    foreach case $cases {
        file copy tests/cases/$case.tcl $dir/params/$case.tcl
    }
    return $dir
}

# Standard input is /dev/null, so that a prompt cannot hold up a run
proc run {args} {
    set status [catch {exec {*}$args < /dev/null 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "[lindex $args 0] did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc run_make {dir args} {
    return [run make -C $dir {*}$args]
}

# The copy's generator, started in folder
proc run_generator {folder dir name {user {}}} {
    set magicrc $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
    return [run {*}$user env CUAPAIR_CELL=$name sh -c \
        "cd $folder && magic -dnull -noconsole -rcfile $magicrc $dir/cells/generate.tcl"]
}

proc views_of {dir name} {
    set found {}
    foreach path [list build/mag/$name.mag build/views/spice/$name.spice build/views/lef/$name.lef] {
        if {[file exists $dir/$path]} { lappend found $path }
    }
    return $found
}

# Files under folders, hidden ones too
proc files_under {dir args} {
    set found {}
    set pending {}
    foreach folder $args { lappend pending $dir/$folder }
    while {[llength $pending]} {
        set pending [lassign $pending current]
        foreach path [glob -nocomplain -directory $current * .*] {
            if {[file tail $path] in {. ..}} continue
            if {[file isdirectory $path]} {
                lappend pending $path
            } else {
                lappend found [string range $path [string length $dir/] end]
            }
        }
    }
    return [lsort $found]
}

# Stand-in kit folder
proc kit_folder {name {magicrc ""}} {
    set folder [file normalize $::scratch/$name]
    file delete -force $folder
    file mkdir $folder
    if {$magicrc ne ""} {
        file mkdir $folder/sky130A/libs.tech/magic
        files::write $folder/sky130A/libs.tech/magic/sky130A.magicrc "$magicrc\n"
    }
    return $folder
}

# refused dicts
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
    list [expr {$status != 0}] [string match "*kind 'diffpair' is not built, as cells/diffpair.tcl does not exist (kinds: mimarray ring swpair)*" $output] \
        [views_of $dir cuapair_diffpair_early]
} -result {1 1 {}}

named_test generate-missing-params "make fails for a cell with no params file" -body {
    set dir [scratch missing {}]
    lassign [run_make $dir build/mag/cuapair_swpair_absent.mag] status output
    list [expr {$status != 0}] [views_of $dir cuapair_swpair_absent]
} -result {1 {}}

named_test generate-missing-params-direct "the generator itself fails for a cell with no params file" -body {
    set dir [scratch missing_direct {}]
    lassign [run_generator $dir $dir cuapair_swpair_absent] status output
    list $status [string match "*no params file *params/cuapair_swpair_absent.tcl*" $output]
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
    set spice [files::read $dir/build/views/spice/cuapair_swpair_example.spice]
    set lef [files::read $dir/build/views/lef/cuapair_swpair_example.lef]
    list $status [llength [views_of $dir cuapair_swpair_example]] \
        [regexp -all -line {^XA\d+ D GA S VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15$} $spice] \
        [regexp -all -line {^XB\d+ D GB S VSS } $spice] \
        [regexp -all -line {^XDUM\d+ S VSS S VSS } $spice] \
        [regexp -all -line {^  PIN (\S+)$} $lef]
} -result {0 3 8 8 4 5}

# A PDK_ROOT without the kit leaves Magic on its 'minimum' tech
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
    set tech [lindex [split [files::read $dir/build/mag/cuapair_ring_least.mag] \n] 1]
    list $good $before [expr {$status != 0}] [string match "*PDK_ROOT*" $output] $left \
        $again [llength [files_under $dir build/mag build/views]] $tech
} -result {0 6 1 1 {} 0 6 {tech sky130A}}

# Views an hour old, so that make draws the cell again
proc old_views {dir name} {
    foreach folder {build/mag build/views/spice build/views/lef} { file mkdir $dir/$folder }
    foreach path [list build/mag/$name.mag build/views/spice/$name.spice build/views/lef/$name.lef] {
        close [open $dir/$path w]
        file mtime $dir/$path [expr {[clock seconds] - 3600}]
    }
}

# errors in the generator
named_test generate-part-error "an error raised as a part of the generator is sourced stops make with its message and removes the old views" -body {
    set dir [scratch part_error {cuapair_ring_least}]
    old_views $dir cuapair_ring_least
    files::write $dir/cells/shapes.tcl "[files::read $dir/cells/shapes.tcl]error {shapes.tcl is broken on purpose}\n"
    lassign [run_make $dir cells] status output
    list [expr {$status != 0}] [string match "*generate: cuapair_ring_least: shapes.tcl is broken on purpose*" $output] \
        [files_under $dir build/mag build/views]
} -result {1 1 {}}

named_test generate-silent-magic "make fails when Magic returns 0 without writing the views, and leaves none" -body {
    set dir [scratch silent_magic {cuapair_ring_least}]
    old_views $dir cuapair_ring_least
    files::write $dir/cells/generate.tcl "quit -noprompt\n"
    lassign [run_make $dir cells] status output
    list [expr {$status != 0}] \
        [string match "*generate: cuapair_ring_least: Magic returned without writing build/mag/cuapair_ring_least.mag*" $output] \
        [files_under $dir build/mag build/views]
} -result {1 1 {}}

# Root ignores a folder's write bits, so when the tests run as root the read-only cases run
# make and Magic as the unprivileged user 65534 on a scratch copy handed over to it
proc unprivileged {} {
    if {[exec id -u] == 0} {
        return {setpriv --reuid=65534 --regid=65534 --clear-groups}
    }
    return {}
}

proc hand_over {dir} {
    if {[exec id -u] == 0} {
        exec chown -R 65534:65534 $dir
    }
}

# The probe stops a test that would pass on a folder that takes the views after all
proc read_only {dir folder} {
    file mkdir $dir/build/log $dir/build/mag $dir/build/views/spice $dir/build/views/lef
    hand_over $dir
    file attributes $dir/$folder -permissions a-w
    foreach {probe refused} [list $folder 1 build/log 0] {
        set written [expr {![catch {exec {*}[unprivileged] touch $dir/$probe/.probe 2>@1}]}]
        file delete $dir/$probe/.probe
        if {$written == $refused} {
            error "the unprivileged user [expr {$refused ? "can" : "cannot"}] write into $probe"
        }
    }
}

proc writable {dir folder} {
    file attributes $dir/$folder -permissions u+w
}

foreach folder {build/mag build/views/spice build/views/lef} {
    set tail [file tail $folder]
    named_test generate-read-only-$tail "with $folder read-only, make fails with the generator's message and leaves no view" -body {
        set dir [scratch read_only_$tail {cuapair_ring_least}]
        read_only $dir $folder
        lassign [run {*}[unprivileged] make -C $dir cells] status output
        list [expr {$status != 0}] [string match "*generate: cuapair_ring_least: *" $output] \
            [files_under $dir build/mag build/views]
    } -cleanup {
        writable $dir $folder
    } -result {1 1 {}}
}

# old views in a read-only folder
foreach {folder left} {
    build/mag       build/mag/cuapair_ring_least.mag
    build/views/lef build/views/lef/cuapair_ring_least.lef
} {
    set tail [file tail $folder]
    named_test generate-read-only-$tail-old "with old views and $folder read-only, make fails naming the old view there, and removes the others" -body {
        set dir [scratch read_only_old_$tail {cuapair_ring_least}]
        old_views $dir cuapair_ring_least
        read_only $dir $folder
        lassign [run {*}[unprivileged] make -C $dir -B cells] status output
        list [expr {$status != 0}] [string match "*$left*" $output] [views_of $dir cuapair_ring_least]
    } -cleanup {
        writable $dir $folder
    } -result [list 1 1 $left]

    named_test generate-read-only-$tail-old-direct "with old views and $folder read-only, the generator fails naming the old view there, and removes the others" -body {
        set dir [scratch read_only_old_direct_$tail {cuapair_ring_least}]
        old_views $dir cuapair_ring_least
        read_only $dir $folder
        lassign [run_generator $dir $dir cuapair_ring_least [unprivileged]] status output
        list $status [string match "*generate: cuapair_ring_least: $left cannot be removed*" $output] \
            [views_of $dir cuapair_ring_least]
    } -cleanup {
        writable $dir $folder
    } -result [list 1 1 $left]
}

# make views
named_test generate-views-exact "make views removes the views of a dict that is gone, and of no dict at all" -body {
    set dir [scratch views_exact {cuapair_ring_least cuapair_ring_leading}]
    file mkdir $dir/views/spice $dir/views/lef
    close [open $dir/views/spice/cuapair_ring_never.spice w]
    close [open $dir/views/lef/cuapair_ring_never.lef w]
    set first [lindex [run_make $dir views] 0]
    set before [files_under $dir views]
    file delete $dir/params/cuapair_ring_leading.tcl
    set second [lindex [run_make $dir views] 0]
    list $first $before $second [files_under $dir views] [files_under $dir build/mag build/views]
} -result [list 0 \
    {views/lef/cuapair_ring_leading.lef views/lef/cuapair_ring_least.lef views/spice/cuapair_ring_leading.spice views/spice/cuapair_ring_least.spice} \
    0 {views/lef/cuapair_ring_least.lef views/spice/cuapair_ring_least.spice} \
    {build/mag/cuapair_ring_least.mag build/views/lef/cuapair_ring_least.lef build/views/spice/cuapair_ring_least.spice}]

# runs from another folder
proc empty_folder {name} {
    set folder [file normalize $::scratch/$name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

foreach {how option} {file -f directory -C} {
    named_test generate-elsewhere-make-$how "make $option ROOT started in an empty folder builds under the root and writes nothing there" -body {
        set dir [file normalize [scratch elsewhere_$how {cuapair_ring_least}]]
        set here [empty_folder elsewhere_$how.cwd]
        set target [expr {$option eq "-f" ? "$dir/Makefile" : $dir}]
        lassign [run sh -c "cd $here && make $option $target cells"] status output
        list $status [files_under $dir build/mag build/views] [files_under $here .]
    } -result {0 {build/mag/cuapair_ring_least.mag build/views/lef/cuapair_ring_least.lef build/views/spice/cuapair_ring_least.spice} {}}
}

named_test generate-elsewhere-direct "the generator started in an empty folder reads and writes under the root and writes nothing there" -body {
    set dir [file normalize [scratch elsewhere_direct {cuapair_ring_least}]]
    set here [empty_folder elsewhere_direct.cwd]
    lassign [run_generator $here $dir cuapair_ring_least] status output
    list $status [files_under $dir build/mag build/views] [files_under $here .]
} -result {0 {build/mag/cuapair_ring_least.mag build/views/lef/cuapair_ring_least.lef build/views/spice/cuapair_ring_least.spice} {}}

# one configuration
proc every_config {} {
    return [lsort [lsearch -all -inline -not [glob signoff/*.toml] *.limits.toml]]
}

proc signoff_project {name} {
    set dir [scratch $name {}]
    foreach folder {checks signoff blocks} { file copy $folder $dir/$folder }
    foreach path [glob params/*.tcl] { file copy $path $dir/params/ }
    return $dir
}

foreach config {primitives shm2x} {
    set other [expr {$config eq "shm2x" ? "primitives" : "shm2x"}]
    named_test generate-signoff-$config "make signoff-$config runs the layout checks and the listed check over every configuration, then signs off signoff/$config.toml alone" -body {
        set dir [signoff_project signoff_$config]
        lassign [run_make $dir -n signoff-$config] status output
        set lines [split $output \n]
        set listed [lsearch -regexp $lines "^tclsh checks/listed.tcl( signoff/\\S+)+$"]
        set read [lsort [lrange [lindex $lines $listed] 2 end]]
        set checks [lsearch -glob $lines "tclsh checks/run.tcl *"]
        set run [lsearch -exact $lines "signoff run signoff/$config.toml"]
        list $status [expr {$read eq [every_config]}] [expr {$checks >= 0 && $run > $listed && $run > $checks}] \
            [lsearch -glob $lines "signoff run *$other*"]
    } -result {0 1 1 -1}
}

named_test generate-signoff-configs "make CONFIGS=signoff/primitives.toml listed still reads every configuration and passes" -body {
    set dir [signoff_project signoff_configs]
    lassign [run_make $dir CONFIGS=signoff/primitives.toml listed] status output
    list $status [string match "*listed: pass, * in [llength [every_config]] configuration(s)*" $output]
} -result {0 1}

# error outside flatten's catch
named_test flatten-error-stale "an error as flatten.tcl is read, before its catch, fails make check and leaves no old flat layout" -body {
    set dir [scratch flatten_stale {cuapair_ring_least}]
    file copy checks $dir/checks
    lassign [run_make $dir check] first
    set text [files::read $dir/checks/flatten.tcl]
    files::write $dir/checks/flatten.tcl [string map {"\nnamespace eval flatten " "\nerror {planted error before the procs}\nnamespace eval flatten "} $text]
    lassign [run_make $dir check] status output
    list $first [expr {$status != 0}] [file exists $dir/build/checks/cuapair_ring_least.flat]
} -result {0 1 0}
