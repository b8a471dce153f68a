# How a study runs, reads its own runs and moves its reports into doc/results

source [file join [file dirname [file dirname [file normalize [info script]]]] lib config.tcl]

namespace eval results {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable configuration signoff/shm2x.toml
}

# tools, before any simulation
proc results::require {study tools} {
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            puts stderr "$study needs $tool on PATH, and it is missing"
            exit 2
        }
    }
}

# Changes under build/ and doc/results/ do not count, because they hold only what the studies
# write, and make analysis would otherwise mark its second report with the first one's output.
proc results::commit {{folder ""}} {
    if {$folder eq ""} {
        set folder $results::root
    }
    if {[catch {exec git -C $folder rev-parse --short HEAD 2>@1} hash]} {
        error "the commit of $folder cannot be read: [lindex [split $hash \n] 0]"
    }
    if {[catch {exec git -C $folder status --porcelain -- . :(exclude)build :(exclude)doc/results 2>@1} changes]} {
        error "the changes of $folder cannot be read: [lindex [split $changes \n] 0]"
    }
    if {[string trim $changes] ne ""} {
        return "$hash plus uncommitted changes"
    }
    return $hash
}

# first line of a report
proc results::written_by {target script commit} {
    return "Written by `$target` (`tclsh $script`) at commit $commit. Edit that script, not this file."
}

# gnuplot prints its warnings on stderr, so only its exit status tells whether the picture was drawn
proc results::plot {script} {
    set log [file rootname $script].log
    if {[catch {exec gnuplot $script > $log 2>@1} message]} {
        error "gnuplot failed on $script: $message (see $log)"
    }
}

# empty work folder
proc results::stage {folder} {
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# The folder is removed before the call, so a signoff that returns without writing leaves
# nothing from an earlier run to be read.
proc results::simulate_bench {configuration bench sim log args} {
    file delete -force $sim
    file mkdir [file dirname $sim]
    if {[catch {exec signoff sim $configuration $bench {*}$args --out $sim > $log 2>@1} message]} {
        error "signoff sim failed: $message (see $log)"
    }
}

proc results::simulate {sim log args} {
    variable configuration
    simulate_bench $configuration conversion $sim $log {*}$args
}

# figures of a post.log
proc results::figures {path names} {
    set result [dict create]
    set number 0
    foreach line [split [files::read $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "$path:$number: unreadable line '$line'"
        }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "$path has no $name"
        }
    }
    return $result
}

# one run of signoff sim
proc results::run {sim corner names {sample ""}} {
    if {![file isdirectory $sim]} {
        error "no folder $sim, so signoff sim did not run there"
    }
    set name [expr {$sample eq "" ? $corner : "${corner}_sample_$sample"}]
    set folder [file join $sim spec conversion $name]
    if {![file isdirectory $folder]} {
        error "$sim holds no run $name"
    }
    foreach file {post.log conversion.txt} {
        if {![file isfile [file join $folder $file]]} {
            error "the run $name in $sim has no $file"
        }
    }
    return [dict create figures [figures [file join $folder post.log] $names] \
        record [file join $folder conversion.txt]]
}

# Every file is copied in beside its final name before the first rename, so a failure leaves
# the destination as it was.
proc results::publish {work names destination} {
    foreach name $names {
        set path [file join $work $name]
        if {![file isfile $path] || [file size $path] == 0} {
            error "$path was not written, so $destination is left as it was"
        }
    }
    file mkdir $destination
    set copies {}
    foreach name $names {
        set copy [file join $destination .$name.new]
        # a folder left under that name would take the copy inside it
        if {[catch {
            file delete -force $copy
            file copy [file join $work $name] $copy
        } message]} {
            foreach path [list {*}$copies $copy] {
                catch {file delete -force $path}
            }
            error "could not copy $name into $destination: $message"
        }
        lappend copies $copy
    }
    foreach name $names copy $copies {
        file rename -force $copy [file join $destination $name]
        file delete [file join $work $name]
    }
}
