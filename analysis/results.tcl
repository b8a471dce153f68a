# How a study writes: the tools it checks for first, a work folder of its own, and the move of
# its finished files into doc/results at the very end

namespace eval results {}

# A study that would stop on a missing tool after minutes of simulation stops before it starts
proc results::require {study tools} {
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            puts stderr "$study needs $tool on PATH, and it is missing"
            exit 2
        }
    }
}

proc results::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# gnuplot prints its warnings on stderr, so only its exit status tells whether the picture was drawn
proc results::plot {script} {
    set log [file rootname $script].log
    if {[catch {exec gnuplot $script > $log 2>@1} message]} {
        error "gnuplot failed on $script: $message (see $log)"
    }
}

# An empty work folder, so that nothing an earlier run left there can be moved out
proc results::stage {folder} {
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Moves the finished files from the work folder into the destination, all of them or none. Each
# is copied in beside its final name before the first one is renamed over an old result, so a
# failure leaves the destination as it was and the only step between the files is a rename.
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
