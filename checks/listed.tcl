# Every dict in params/ and every block in blocks/ is a cell of some sign-off configuration, and every
# listed cell has one of them.
# Run from any folder: tclsh ROOT/checks/listed.tcl signoff/NAME.toml ..., each path taken from the root

namespace eval listed {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc listed::strings {path number text} {
    set names {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {$item eq ""} continue
        if {![regexp {^"([^"]+)"$} $item -> name]} {
            error "$path:$number: '$item' in the cells list is not a quoted name"
        }
        lappend names $name
    }
    return $names
}

# Cell names of a configuration: the cells list of [library] and the name of each [[cell]]
proc listed::cells {path} {
    if {![file exists $path]} {
        error "no configuration $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set table ""
    set open ""
    set names {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$open ne ""} {
            if {[regexp {^(.*)\]$} $line -> rest]} {
                lappend names {*}[strings $path $number $rest]
                set open ""
            } else {
                lappend names {*}[strings $path $number $line]
            }
            continue
        }
        if {$line eq "" || [string match "#*" $line]} continue
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> table]} continue

        if {$table eq "library" && [regexp {^cells\s*=\s*(.*)$} $line -> value]} {
            if {[regexp {^\[(.*)\]$} $value -> items]} {
                lappend names {*}[strings $path $number $items]
            } elseif {[regexp {^\[(.*)$} $value -> items]} {
                lappend names {*}[strings $path $number $items]
                set open $number
            } else {
                error "$path:$number: the cells of \[library\] are not a list"
            }
        } elseif {$table eq "cell" && [regexp {^name\s*=\s*(.*)$} $line -> value]} {
            if {![regexp {^"([^"]+)"$} $value -> name]} {
                error "$path:$number: the name of a \[\[cell\]\] is not a quoted name"
            }
            lappend names $name
        }
    }
    if {$open ne ""} {
        error "$path:$open: the cells list is never closed"
    }
    return [lsort -unique $names]
}

# Problems, one line each: a dict or a block in no configuration, a listed cell with neither.
# A block NAME is blocks/NAME/NAME.spice, signed off as the cell cuapair_NAME.
proc listed::check {dicts configs {blocks {}}} {
    if {[llength $configs] == 0} {
        error "no sign-off configuration is given"
    }
    set listed {}
    foreach config $configs {
        set cells [cells $config]
        if {[llength $cells] == 0} {
            error "$config lists no cell"
        }
        foreach cell $cells { dict lappend listed $cell $config }
    }
    set problems {}
    foreach name [lsort $dicts] {
        if {![dict exists $listed $name]} {
            lappend problems "$name: params/$name.tcl is in no configuration ([join $configs {, }]), so it is never signed off"
        }
    }
    foreach block [lsort $blocks] {
        if {![dict exists $listed cuapair_$block]} {
            lappend problems "cuapair_$block: blocks/$block/$block.spice is in no configuration ([join $configs {, }]), so it is never signed off"
        }
    }
    foreach name [lsort [dict keys $listed]] {
        if {$name ni $dicts && !([string match cuapair_* $name] && [string range $name 8 end] in $blocks)} {
            lappend problems "$name: listed in [join [dict get $listed $name] {, }] but has no params/$name.tcl and no block schematic"
        }
    }
    return $problems
}

proc listed::main {configs} {
    cd $listed::root
    set dicts {}
    foreach path [glob -nocomplain params/*.tcl] {
        lappend dicts [file rootname [file tail $path]]
    }
    set blocks {}
    foreach path [glob -nocomplain blocks/*/*.spice] {
        set block [file tail [file dirname $path]]
        if {[file tail $path] eq "$block.spice"} {
            lappend blocks $block
        }
    }
    if {[catch {check $dicts $configs $blocks} problems]} {
        puts "listed: fail, $problems"
        exit 1
    }
    if {[llength $problems]} {
        foreach problem $problems { puts "listed: $problem" }
        puts "listed: fail"
        exit 1
    }
    puts "listed: pass, [llength $dicts] primitive cells and [llength $blocks] block(s) in [llength $configs] configuration(s)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    listed::main $argv
}
