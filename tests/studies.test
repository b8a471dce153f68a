# How the studies read their runs and write doc/results, and what a study does without its tools

source analysis/results.tcl

proc put_file {path text} {
    file mkdir [file dirname $path]
    files::write $path $text
}

proc read_text {path} {
    return [files::read $path]
}

# folder tree with sizes and times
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

# publish cases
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

# study copy in a repository
proc study_copy {name} {
    set copy $::scratch/studies/$name
    file delete -force $copy
    file mkdir $copy/benches $copy/doc $copy/cells $copy/signoff $copy/blocks
    foreach path {analysis lib params benches/lib benches/compression.sp benches/compression_sweep.sp benches/losweep.sp benches/lodrive.sp benches/idler.sp doc/results cells/params.tcl blocks/shm2x
            signoff/shm2x.toml signoff/shm2x.limits.toml} {
        file copy $path $copy/$path
    }
    git_commit $copy
    return $copy
}

proc git_commit {folder} {
    exec git -C $folder init -q
    exec git -C $folder add -A
    exec git -C $folder -c user.name=tests -c user.email=tests@localhost commit -q -m copy
    return [exec git -C $folder rev-parse --short HEAD]
}

# failing tool stand-ins
proc stand_ins {folder tools} {
    file mkdir $folder
    foreach tool $tools {
        put_file $folder/$tool "#!/bin/sh\nexit 1\n"
        file attributes $folder/$tool -permissions 0755
    }
    return $folder
}

# stand-in gnuplot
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

# study run with a PATH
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

# real git among stand-ins
proc with_git {folder} {
    file mkdir $folder
    file link -symbolic $folder/git [lindex [auto_execok git] 0]
    return $folder
}

# missing tools
foreach {name script arguments present missing} {
    study-gnuplot analysis/study.tcl {} {ngspice signoff git} gnuplot
    study-ngspice analysis/study.tcl {} {gnuplot signoff git} ngspice
    study-git analysis/study.tcl {} {ngspice gnuplot signoff} git
    block-signoff analysis/block.tcl {} {ngspice gnuplot git} signoff
    block-ngspice analysis/block.tcl {} {signoff gnuplot git} ngspice
    block-git analysis/block.tcl {} {signoff ngspice gnuplot} git
    rejection-signoff analysis/rejection_study.tcl {} {ngspice gnuplot git} signoff
    rejection-ngspice analysis/rejection_study.tcl {} {signoff gnuplot git} ngspice
    rejection-gnuplot analysis/rejection_study.tcl {} {signoff ngspice git} gnuplot
    rejection-git analysis/rejection_study.tcl {} {signoff ngspice gnuplot} git
    rejection-reuse-gnuplot analysis/rejection_study.tcl --reuse {signoff ngspice git} gnuplot
    rejection-reuse-git analysis/rejection_study.tcl --reuse {signoff ngspice gnuplot} git
    compression-signoff analysis/compression_study.tcl {} {ngspice gnuplot git} signoff
    compression-ngspice analysis/compression_study.tcl {} {signoff gnuplot git} ngspice
    compression-gnuplot analysis/compression_study.tcl {} {signoff ngspice git} gnuplot
    compression-git analysis/compression_study.tcl {} {signoff ngspice gnuplot} git
    losweep-signoff analysis/losweep_study.tcl {} {ngspice gnuplot git} signoff
    losweep-ngspice analysis/losweep_study.tcl {} {signoff gnuplot git} ngspice
    losweep-gnuplot analysis/losweep_study.tcl {} {signoff ngspice git} gnuplot
    losweep-git analysis/losweep_study.tcl {} {signoff ngspice gnuplot} git
    idler-signoff analysis/idler_study.tcl {} {ngspice git} signoff
    idler-ngspice analysis/idler_study.tcl {} {signoff git} ngspice
    idler-git analysis/idler_study.tcl {} {signoff ngspice} git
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

# reuse of kept samples
proc reuse_copy {name} {
    set copy [study_copy $name]
    file mkdir $copy/build/rejection
    file copy tests/cases/rejection_samples.txt $copy/build/rejection/samples.txt
    return $copy
}

named_test studies-rejection-plot-fails "a gnuplot that fails after starting its picture leaves doc/results as it was" -body {
    set copy [reuse_copy plot-fails]
    set bin [with_git $::scratch/studies/plot-fails-bin]
    plotter $bin 1
    set before [snapshot $copy/doc/results]
    lassign [run_study $copy $bin analysis/rejection_study.tcl --reuse] status lines
    list [expr {$status != 0}] [string match "gnuplot failed on build/rejection/plot.gp*" [lindex $lines 0]] \
        [expr {[snapshot $copy/doc/results] eq $before}] [file exists $copy/build/rejection/report/rejection.md]
} -result {1 1 1 1}

# ff_1v32 alternates 49 and 45 dB over 40 samples: 47 - 3 * 2 sqrt(40 / 39) = 40.92 dB
named_test studies-rejection-reuse "a finished run moves its report and histogram into doc/results together" -body {
    set copy [reuse_copy reuse]
    set commit [exec git -C $copy rev-parse --short HEAD]
    set bin [with_git $::scratch/studies/reuse-bin]
    plotter $bin 0
    lassign [run_study $copy $bin analysis/rejection_study.tcl --reuse] status lines
    set report [read_text $copy/doc/results/rejection.md]
    list $status [lindex $lines end] [string match "# 1x rejection over mismatch\n*" $report] \
        [string match "*Written by `make rejection REUSE=1` (`tclsh analysis/rejection_study.tcl --reuse`) at commit $commit. Edit that script, not this file. Its samples were kept by `make rejection` at commit abc1234.*" $report] \
        [string match "*| 3 | +2.50 | -4.00 | +0.100 | 49.00 |*" $report] \
        [read_text $copy/doc/results/rejection.png] [glob -nocomplain $copy/build/rejection/report/*]
} -result [list 0 "rejection: least statistic 40.92 dB at ff_1v32; wrote doc/results/rejection.md and doc/results/rejection.png" 1 1 1 "stand-in picture\n" {}]

named_test studies-rejection-reuse-no-samples "reusing a run that kept no samples fails in one line, writing nothing" -body {
    set copy [study_copy no-samples]
    set bin [with_git $::scratch/studies/no-samples-bin]
    plotter $bin 0
    set before [snapshot $copy]
    lassign [run_study $copy $bin analysis/rejection_study.tcl --reuse] status lines
    list $status $lines [expr {[snapshot $copy] eq $before}]
} -result [list 1 {{rejection: no build/rejection/samples.txt from an earlier whole run to reuse}} 1]

named_test studies-rejection-reuse-other-count "reusing samples of another count fails and leaves doc/results as it was" -body {
    set copy [reuse_copy other-count]
    set text [read_text $copy/build/rejection/samples.txt]
    dict set text corners tt [lrange [dict get $text corners tt] 0 2]
    files::write $copy/build/rejection/samples.txt $text
    set bin [with_git $::scratch/studies/other-count-bin]
    plotter $bin 0
    set before [snapshot $copy/doc/results]
    lassign [run_study $copy $bin analysis/rejection_study.tcl --reuse] status lines
    list $status [lindex $lines 0] [expr {[snapshot $copy/doc/results] eq $before}]
} -result {1 {build/rejection/samples.txt holds 3 samples at tt, not 40} 1}

# stand-in signoff sim
proc sim_stand_in {folder files} {
    set script [string map [list @TCLSH@ [info nameofexecutable] @FILES@ [list $files]] {#!@TCLSH@
set out [lindex $argv [expr {[lsearch -exact $argv --out] + 1}]]
foreach path @FILES@ {
    file mkdir [file dirname [file join $out $path]]
    set channel [open [file join $out $path] w]
    puts $channel "cl_db = 10.0"
    close $channel
}
exit 0
}]
    with_git $folder
    stand_ins $folder {ngspice gnuplot}
    put_file $folder/signoff $script
    file attributes $folder/signoff -permissions 0755
    return $folder
}

# missing runs
# An earlier run's folder is left in place first, so that reading it would show.
foreach {name script folder files description message} {
    block-nothing analysis/block.tcl build/analysis/block/sim {}
        "a signoff that writes no folder"
        "no folder build/analysis/block/sim, so signoff sim did not run there"
    block-no-figures analysis/block.tcl build/analysis/block/sim {spec/conversion/tt/conversion.txt}
        "a run without its figures"
        "the run tt in build/analysis/block/sim has no post.log"
    block-no-record analysis/block.tcl build/analysis/block/sim {spec/conversion/tt/post.log}
        "a run without its record"
        "the run tt in build/analysis/block/sim has no conversion.txt"
    block-other-corner analysis/block.tcl build/analysis/block/sim {spec/conversion/ss_1v10/post.log}
        "a run at another corner"
        "build/analysis/block/sim holds no run tt"
    rejection-nothing analysis/rejection_study.tcl build/rejection/sim {}
        "a signoff that writes no folder"
        "no folder build/rejection/sim, so signoff sim did not run there"
    rejection-no-figures analysis/rejection_study.tcl build/rejection/sim {spec/conversion/tt_sample_1/conversion.txt}
        "a sample without its figures"
        "the run tt_sample_1 in build/rejection/sim has no post.log"
    compression-nothing analysis/compression_study.tcl build/compression/sim {}
        "a signoff that writes no folder"
        "build/compression/sim holds no run tt"
    compression-no-search analysis/compression_study.tcl build/compression/sim {spec/compression_sweep/tt/post.log}
        "a sweep without its search"
        "build/compression/search holds no run tt"
    compression-no-point analysis/compression_study.tcl build/compression/sim {spec/compression_sweep/tt/post.log spec/compression/tt/post.log}
        "a run whose log has no point"
        "build/compression/sim/spec/compression_sweep/tt/post.log has no p1db_dbm"
    losweep-nothing analysis/losweep_study.tcl build/losweep/sim {}
        "a signoff that writes no folder"
        "build/losweep/sim holds no run tt"
    losweep-no-figures analysis/losweep_study.tcl build/losweep/sim {spec/losweep/tt/post.log}
        "a run whose log has none of the sweep's figures"
        "build/losweep/sim/spec/losweep/tt/post.log has no optimum_dbm"
    idler-nothing analysis/idler_study.tcl build/idler/sim {}
        "a signoff that writes no folder"
        "build/idler/sim holds no run tt"
    idler-no-figures analysis/idler_study.tcl build/idler/sim {spec/idler/tt/post.log}
        "a run whose log has none of the bench's figures"
        "build/idler/sim/spec/idler/tt/post.log has no dcl_pair_db"
} {
    named_test studies-$name "[file tail $script] stops at $description, with an earlier run's folder left in place" -body {
        set copy [study_copy $name]
        foreach file {post.log conversion.txt} {
            put_file $copy/$folder/spec/conversion/tt/$file "left by an earlier run\n"
            put_file $copy/$folder/spec/conversion/tt_sample_1/$file "left by an earlier run\n"
        }
        set bin [sim_stand_in $::scratch/studies/$name-bin $files]
        set before [snapshot $copy/doc/results]
        lassign [run_study $copy $bin $script] status lines
        set first [lsearch -inline -not -glob $lines "*: * in build/*"]
        list $status $first [expr {[snapshot $copy/doc/results] eq $before}]
    } -result [list 1 $message 1]
}

# run names
proc commit_case {name} {
    set folder $::scratch/commit/$name
    file delete -force $folder
    put_file $folder/analysis/study.tcl "puts study\n"
    put_file $folder/doc/results/analysis.md "old\n"
    return [list $folder [git_commit $folder]]
}

named_test results-commit-clean "a clean project gives its short commit" -body {
    lassign [commit_case clean] folder hash
    expr {[results::commit $folder] eq $hash && [string length $hash] >= 7}
} -result 1

named_test results-commit-changed "a changed script marks the commit" -body {
    lassign [commit_case changed] folder hash
    put_file $folder/analysis/study.tcl "puts changed\n"
    expr {[results::commit $folder] eq "$hash plus uncommitted changes"}
} -result 1

named_test results-commit-new-file "a new file outside build/ marks the commit" -body {
    lassign [commit_case new] folder hash
    put_file $folder/analysis/extra.tcl "puts extra\n"
    expr {[results::commit $folder] eq "$hash plus uncommitted changes"}
} -result 1

named_test results-commit-outputs "changes under build/ and doc/results/ alone leave the commit bare" -body {
    lassign [commit_case outputs] folder hash
    put_file $folder/build/analysis/points.txt "1 2\n"
    put_file $folder/doc/results/analysis.md "new\n"
    expr {[results::commit $folder] eq $hash}
} -result 1

named_test results-commit-no-repository "a folder outside any repository fails" -body {
    set folder $::scratch/commit/none
    file mkdir $folder
    list [catch {results::commit $folder} message] [string match "the commit of $folder cannot be read: *" $message]
} -result {1 1}

named_test results-written-by "the report's first line names the target, the script and the commit" -body {
    results::written_by "make analysis" analysis/block.tcl "0a1b2c3 plus uncommitted changes"
} -result {Written by `make analysis` (`tclsh analysis/block.tcl`) at commit 0a1b2c3 plus uncommitted changes. Edit that script, not this file.}

# figures and record of a run
proc run_case {name files} {
    set sim $::scratch/runs/$name
    file delete -force $sim
    file mkdir $sim
    foreach file $files {
        file mkdir [file dirname $sim/spec/conversion/$file]
        file copy tests/cases/rejection_sample.txt $sim/spec/conversion/$file
    }
    return $sim
}

named_test results-run "a run gives its figures and the path of its record" -body {
    set sim [run_case whole {tt_sample_2/post.log tt_sample_2/conversion.txt}]
    set run [results::run $sim tt {rej1x_db skew_ps} 2]
    list [dict get $run figures rej1x_db] [dict get $run figures skew_ps] [expr {[dict get $run record] eq "$sim/spec/conversion/tt_sample_2/conversion.txt"}]
} -result {48.2 -1.5 1}

named_test results-run-no-folder "a study folder that is not there fails" -body {
    list [catch {results::run $::scratch/runs/absent tt {cl_db}} message] $message
} -result [list 1 "no folder $::scratch/runs/absent, so signoff sim did not run there"]

named_test results-run-no-sample "a sample that was not run fails" -body {
    set sim [run_case one_sample {tt_sample_1/post.log tt_sample_1/conversion.txt}]
    list [catch {results::run $sim tt {cl_db} 2} message] $message
} -result [list 1 "$::scratch/runs/one_sample holds no run tt_sample_2"]

named_test results-run-no-figures "a run without post.log fails" -body {
    set sim [run_case no_figures {tt/conversion.txt}]
    list [catch {results::run $sim tt {cl_db}} message] $message
} -result [list 1 "the run tt in $::scratch/runs/no_figures has no post.log"]

named_test results-run-no-record "a run without its record fails" -body {
    set sim [run_case no_record {tt/post.log}]
    list [catch {results::run $sim tt {cl_db}} message] $message
} -result [list 1 "the run tt in $::scratch/runs/no_record has no conversion.txt"]

named_test results-figures "a run's log reads as its figures" -body {
    set figures [results::figures tests/cases/rejection_sample.txt {rej1x_db skew_ps width_ps}]
    list [dict get $figures rej1x_db] [dict get $figures skew_ps] [dict get $figures width_ps]
} -result {48.2 -1.5 4.2}

named_test results-figures-garbled "a figure with a word after it fails" -body {
    catch {results::figures tests/cases/rejection_garbled.txt {rej1x_db}} message
    set message
} -result "tests/cases/rejection_garbled.txt:2: unreadable line 'rej1x_db = 48.2 dB'"

named_test results-figures-missing-figure "a log without the width difference fails" -body {
    catch {results::figures tests/cases/rejection_no_width.txt {rej1x_db width_ps}} message
    set message
} -result "tests/cases/rejection_no_width.txt has no width_ps"

named_test results-figures-missing "a missing log fails" -body {
    catch {results::figures tests/cases/rejection_absent.txt {rej1x_db}} message
    set message
} -result "no file tests/cases/rejection_absent.txt"
