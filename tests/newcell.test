# A third switch pair, added and signed off as Adding a primitive in Primitives shows

source [file join [file dirname [file dirname [file normalize [info script]]]] lib files.tcl]

namespace eval newcell {
    variable cell cuapair_swpair_w16
    variable entry {    "cuapair_swpair_w16",}
    variable steps {
        {make check listed}
        {make views}
        {git add params/cuapair_swpair_w16.tcl signoff/primitives.toml views}
        {git commit -m "Switch pair cuapair_swpair_w16"}
        {signoff run signoff/primitives.toml}
    }
}

# The section's text
proc newcell::section {} {
    set text [files::read doc/primitives.md]
    set start [string first "\n## Adding a primitive\n" $text]
    if {$start < 0} {
        error "doc/primitives.md has no section Adding a primitive"
    }
    set end [string first "\n## " $text [expr {$start + 1}]]
    if {$end < 0} { set end [string length $text] }
    return [string range $text $start $end]
}

# Markdown code block
proc newcell::block {text} {
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        lappend lines [expr {$line eq "" ? "" : "    $line"}]
    }
    return [join $lines \n]
}

# Copy without build and git
proc newcell::copy {dir} {
    file delete -force [file dirname $dir]
    file mkdir $dir
    foreach path [glob -nocomplain -tails -directory . * .*] {
        if {$path in {. .. .git build}} continue
        file copy $path $dir/$path
    }
}

# Edits of the section
proc newcell::edit {dir} {
    variable cell
    variable entry
    file copy tests/cases/$cell.tcl $dir/params/$cell.tcl

    set path $dir/signoff/primitives.toml
    set lines [split [files::read $path] \n]
    set bench [lsearch -exact $lines {name = "swpair"}]
    set list [lsearch -exact -start $bench $lines {cell = [}]
    set close [lsearch -exact -start $list $lines {]}]
    if {$bench < 0 || $list != $bench + 2 || $close < 0} {
        error "the swpair bench of $path has no cell list of one name a line"
    }
    set lines [linsert $lines $close $entry]
    set faults [lsearch -exact $lines {# Planted faults}]
    if {$faults < 0} {
        error "$path has no line '# Planted faults'"
    }
    set block [split [string trimright [files::read tests/cases/$cell.toml] \n] \n]
    files::write $path [join [linsert $lines $faults {*}$block ""] \n]
}

# Git is given the copy alone and a name to commit under, because make test can run inside a
# git hook, whose GIT_DIR is the project's own.
proc newcell::run {dir command} {
    set status [catch {exec env -u GIT_DIR -u GIT_WORK_TREE -u GIT_INDEX_FILE \
                           GIT_AUTHOR_NAME=newcell GIT_AUTHOR_EMAIL=newcell@localhost \
                           GIT_COMMITTER_NAME=newcell GIT_COMMITTER_EMAIL=newcell@localhost \
                           sh -c "cd $dir && $command" 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

named_test newcell-quoted "Adding a primitive quotes the dict, the block, the entry and the commands of this test" -body {
    set section [newcell::section]
    set found {}
    foreach quote [list [files::read tests/cases/$newcell::cell.tcl] \
                       [files::read tests/cases/$newcell::cell.toml] \
                       $newcell::entry [join $newcell::steps \n]] {
        lappend found [expr {[string first [newcell::block $quote] $section] >= 0}]
    }
    set found
} -result {1 1 1 1}

# With no lock beside the copy, signoff judges the lock not applicable, and the rest must pass
named_test newcell-signoff "a copy with the section's edits signs off, with the three rows of the new pair met" -body {
    set dir $::scratch/newcell/cuapair-cells
    newcell::copy $dir
    foreach command {{git init -q} {git add -A} {git commit -q -m "Project as copied"}} {
        lassign [newcell::run $dir $command] status output
        if {$status} { error "$command: $output" }
    }
    newcell::edit $dir

    foreach step $newcell::steps {
        # three cores, and -v for the rows that pass
        lassign [newcell::run $dir [string map {{signoff run } {signoff run -v -j 3 }} $step]] status output
        if {$status} {
            return "$step exited $status: [join [lrange [split $output \n] end-9 end] \n]"
        }
    }
    set verdict [lindex [split [string trimright $output \n] \n] end]
    set met 0
    foreach line [split $output \n] {
        if {[regexp {^\s+pass ron_(a|b|match)_w16: } $line]} { incr met }
    }
    list [string match {SIGNOFF PASS primitives: * passed; not applicable: *} $verdict] \
        [regexp {not applicable: (.*, )?lock(,|$)} $verdict] $met
} -result {1 1 3}
