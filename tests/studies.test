# How the studies write doc/results (analysis/results.tcl), and what a study does without its tools

source analysis/results.tcl

proc put_file {path text} {
    file mkdir [file dirname $path]
    results::write_file $path $text
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Every file and folder under a root with its size and time, so that any write shows
proc snapshot {root} {
    set entries {}
    foreach path [lsort [glob -nocomplain -directory $root * .*]] {
        if {[file tail $path] in {. ..}} continue
        lappend entries [list [file tail $path] [file size $path] [file mtime $path]]
        if {[file isdirectory $path]} {
            lappend entries [snapshot $path]
        }
    }
    return $entries
}

# the move into the destination
proc publish_case {name} {
    set root $::scratch/publish/$name
    file delete -force $root
    put_file $root/results/report.md "old report\n"
    put_file $root/results/report.png "old picture\n"
    file mkdir $root/staging
    return $root
}

named_test results-publish "the report and its picture replace the old ones together" -body {
    set root [publish_case together]
    put_file $root/staging/report.md "new report\n"
    put_file $root/staging/report.png "new picture\n"
    results::publish $root/staging {report.md report.png} $root/results
    list [read_text $root/results/report.md] [read_text $root/results/report.png] \
        [lsort [glob -nocomplain -tails -directory $root/results * .*]] [glob -nocomplain $root/staging/*]
} -result [list "new report\n" "new picture\n" {. .. report.md report.png} {}]

named_test results-publish-missing "a picture that was not drawn leaves the old report and picture" -body {
    set root [publish_case missing]
    put_file $root/staging/report.md "new report\n"
    set status [catch {results::publish $root/staging {report.md report.png} $root/results} message]
    list $status $message [read_text $root/results/report.md] [read_text $root/results/report.png] \
        [lsort [glob -nocomplain -tails -directory $root/results * .*]]
} -result [list 1 "$::scratch/publish/missing/staging/report.png was not written, so $::scratch/publish/missing/results is left as it was" \
    "old report\n" "old picture\n" {. .. report.md report.png}]

named_test results-publish-empty "an empty report leaves the old report and picture" -body {
    set root [publish_case empty]
    put_file $root/staging/report.md ""
    put_file $root/staging/report.png "new picture\n"
    set status [catch {results::publish $root/staging {report.md report.png} $root/results}]
    list $status [read_text $root/results/report.md] [read_text $root/results/report.png]
} -result [list 1 "old report\n" "old picture\n"]

named_test results-publish-copy-fails "a copy that fails after the first leaves no new file in the destination" -body {
    # a name of 252 characters is a legal file, but its temporary name in the destination is too long
    set root [publish_case blocked]
    set long [string repeat p 248].png
    put_file $root/staging/report.md "new report\n"
    put_file $root/staging/$long "new picture\n"
    set status [catch {results::publish $root/staging [list report.md $long] $root/results} message]
    list $status [string match "could not copy $long into *" $message] [read_text $root/results/report.md] \
        [lsort [glob -nocomplain -tails -directory $root/results * .*]] [llength [glob $root/staging/*]]
} -result [list 1 1 "old report\n" {. .. report.md report.png} 2]

named_test results-publish-stale "a folder left where a file is copied in does not swallow the copy" -body {
    set root [publish_case stale]
    put_file $root/staging/report.md "new report\n"
    put_file $root/staging/report.png "new picture\n"
    file mkdir $root/results/.report.png.new/inside
    results::publish $root/staging {report.md report.png} $root/results
    list [read_text $root/results/report.md] [read_text $root/results/report.png] \
        [lsort [glob -nocomplain -tails -directory $root/results * .*]]
} -result [list "new report\n" "new picture\n" {. .. report.md report.png}]

named_test results-publish-new-folder "a destination that does not exist yet is made" -body {
    set root [publish_case fresh]
    put_file $root/staging/block.md "report\n"
    results::publish $root/staging block.md $root/fresh
    read_text $root/fresh/block.md
} -result "report\n"

named_test results-stage "a work folder starts empty whatever an earlier run left in it" -body {
    set folder $::scratch/publish/stage/report
    put_file $folder/analysis.png "left by a failed run\n"
    results::stage $folder
    list [file isdirectory $folder] [glob -nocomplain $folder/*]
} -result {1 {}}

# A copy of the studies, with doc/results as committed, to run with a PATH of our choosing
proc study_copy {name} {
    set copy $::scratch/studies/$name
    file delete -force $copy
    file mkdir $copy/benches $copy/doc
    file copy analysis $copy/analysis
    file copy benches/lib $copy/benches/lib
    file copy doc/results $copy/doc/results
    return $copy
}

# Stand-ins for the other tools on PATH, each of which exits 1, so a study that reached one would fail
proc stand_ins {folder tools} {
    file mkdir $folder
    foreach tool $tools {
        put_file $folder/$tool "#!/bin/sh\nexit 1\n"
        file attributes $folder/$tool -permissions 0755
    }
    return $folder
}

# A gnuplot that draws a stand-in picture where the script asks for it, after which it fails or not
proc plotter {folder status} {
    set script [string map [list @TCLSH@ [info nameofexecutable] @STATUS@ $status] {#!@TCLSH@
set channel [open [lindex $argv 0] r]
regexp {set output '([^']+)'} [read $channel] -> picture
close $channel
set channel [open $picture w]
puts $channel "stand-in picture"
close $channel
exit @STATUS@
}]
    put_file $folder/gnuplot $script
    file attributes $folder/gnuplot -permissions 0755
}

# Runs a study in its copy with only the given folder on PATH: exit status and its printed lines
proc run_study {copy bin args} {
    set here [pwd]
    cd $copy
    try {
        set status [catch {exec env PATH=$bin [info nameofexecutable] {*}$args > $copy.out 2> $copy.err} message options]
    } finally {
        cd $here
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error $message }
        set status [lindex $code 2]
    }
    set lines [split [string trimright "[read_text $copy.out][read_text $copy.err]" \n] \n]
    return [list $status $lines]
}

# Each study without one of its tools: one line, a non-zero exit and nothing written in the copy
foreach {name script arguments present missing} {
    study-gnuplot analysis/study.tcl {} {ngspice signoff} gnuplot
    study-ngspice analysis/study.tcl {} {gnuplot signoff} ngspice
    block-signoff analysis/block.tcl {} {ngspice gnuplot} signoff
    block-ngspice analysis/block.tcl {} {signoff gnuplot} ngspice
    rejection-signoff analysis/rejection_study.tcl {} {ngspice gnuplot} signoff
    rejection-ngspice analysis/rejection_study.tcl {} {signoff gnuplot} ngspice
    rejection-gnuplot analysis/rejection_study.tcl {} {signoff ngspice} gnuplot
    rejection-reuse-gnuplot analysis/rejection_study.tcl --reuse {signoff ngspice} gnuplot
} {
    set study [lindex [split [file rootname [file tail $script]] _] 0]
    named_test studies-$name-missing "[string trim "[file tail $script] $arguments"] without $missing stops at its start, writing nothing" -body {
        set copy [study_copy $name]
        set bin [stand_ins $::scratch/studies/$name-bin $present]
        set before [snapshot $copy]
        lassign [run_study $copy $bin $script {*}$arguments] status lines
        list $status $lines [expr {[snapshot $copy] eq $before}]
    } -result [list 2 [list "$study needs $missing on PATH, and it is missing"] 1]
}

# the rejection study again from kept samples, with a gnuplot that fails or draws
proc reuse_copy {name} {
    set copy [study_copy $name]
    file mkdir $copy/build/analysis/rejection
    file copy tests/cases/rejection_samples.txt $copy/build/analysis/rejection/samples.txt
    return $copy
}

named_test studies-rejection-plot-fails "a gnuplot that fails after starting its picture leaves doc/results as it was" -body {
    set copy [reuse_copy plot-fails]
    set bin [stand_ins $::scratch/studies/plot-fails-bin {}]
    plotter $bin 1
    set before [snapshot $copy/doc/results]
    lassign [run_study $copy $bin analysis/rejection_study.tcl --reuse] status lines
    list [expr {$status != 0}] [string match "gnuplot failed on build/analysis/rejection/plot.gp*" [lindex $lines 0]] \
        [expr {[snapshot $copy/doc/results] eq $before}] [file exists $copy/build/analysis/rejection/report/rejection.md]
} -result {1 1 1 1}

named_test studies-rejection-reuse "a finished run moves its report and histogram into doc/results together" -body {
    set copy [reuse_copy reuse]
    set bin [stand_ins $::scratch/studies/reuse-bin {}]
    plotter $bin 0
    lassign [run_study $copy $bin analysis/rejection_study.tcl --reuse] status lines
    set report [read_text $copy/doc/results/rejection.md]
    list $status [lindex $lines end] [string match "# 1x rejection over mismatch\n*" $report] \
        [string match "*| 3 | +0.50 | +6.50 | +0.900 | 46.30 |*" $report] \
        [read_text $copy/doc/results/rejection.png] [glob -nocomplain $copy/build/analysis/rejection/report/*]
} -result [list 0 "rejection: least statistic 39.45 dB at ff_1v32; wrote doc/results/rejection.md and doc/results/rejection.png" 1 1 "stand-in picture\n" {}]

named_test studies-rejection-reuse-no-samples "reusing a run that kept no samples fails in one line, writing nothing" -body {
    set copy [study_copy no-samples]
    set bin [stand_ins $::scratch/studies/no-samples-bin {}]
    plotter $bin 0
    set before [snapshot $copy]
    lassign [run_study $copy $bin analysis/rejection_study.tcl --reuse] status lines
    list $status $lines [expr {[snapshot $copy] eq $before}]
} -result [list 1 {{rejection: no build/analysis/rejection/samples.txt from an earlier whole run to reuse}} 1]
