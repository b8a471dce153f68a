# Every dict and block signed off somewhere: tclsh ROOT/checks/listed.tcl signoff/NAME.toml ...

source [file join [file dirname [file dirname [file normalize [info script]]]] lib config.tcl]

namespace eval listed {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Cell names of a configuration
proc listed::cells {path} {
    if {![file exists $path]} {
        error "no configuration $path"
    }
    set config [config::load $path]
    set names {}
    if {[dict exists $config library cells]} {
        lappend names {*}[dict get $config library cells]
    }
    if {[dict exists $config cell]} {
        foreach entry [config::entries $config cell] {
            if {[catch {config::get $entry name} name]} {
                error "$path: a \[\[cell\]\] has no name"
            }
            lappend names $name
        }
    }
    foreach name $names {
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "$path: '$name' is not a cell name"
        }
    }
    return [lsort -unique $names]
}

# A block NAME is blocks/NAME/NAME.spice, signed off as the cell cuapair_NAME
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
