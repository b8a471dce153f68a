# Switch-pair testbench, run by signoff as a command at each corner and sample

source [file join [file dirname [file normalize [info script]]] lib command.tcl]

namespace eval swpair {
    variable prefix cuapair_swpair_
    variable ports {D S GA GB VSS}
}

# Subcircuits in netlist order
proc swpair::cells {path} {
    variable prefix
    variable ports
    set cells {}
    foreach line [split [files::read $path] \n] {
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> cell rest]} continue
        set found [string toupper [regexp -all -inline {\S+} $rest]]
        if {$found ne $ports && $found ne [concat $ports VDD]} {
            error "$cell has ports '$found', not '$ports' with or without VDD"
        }
        set tag [string range $cell [string length $prefix] end]
        if {![string match $prefix* $cell] || ![regexp {^[A-Za-z0-9]+$} $tag]} {
            error "$cell is not named ${prefix}TAG with a TAG of letters and digits, so its figures have no name"
        }
        lappend cells [list $cell $tag $found]
    }
    if {[llength $cells] == 0} {
        error "$path holds no subcircuit"
    }
    return $cells
}

proc swpair::figures {cells} {
    set names {}
    foreach entry $cells {
        set tag [lindex $entry 1]
        lappend names ron_a_${tag}_ohm ron_b_${tag}_ohm ron_match_${tag}_pct
    }
    return $names
}

# Each R(A) is kept as a string, because the second op starts a new plot
proc swpair::deck {header netlist cells} {
    set lines [list "* cuapair switch pairs: on-resistance of each switch and the A/B match" \
                   ".include $header" ".include $netlist" "" "Vsup sup 0 {vdd}"]
    foreach entry $cells {
        lassign $entry cell tag found
        set nodes [list d_$tag 0 ga_$tag gb_$tag 0]
        if {"VDD" in $found} { lappend nodes sup }
        lappend lines "" "X$tag $nodes $cell" "Vd_$tag d_$tag 0 10m" \
            "Vga_$tag ga_$tag 0 {vdd}" "Vgb_$tag gb_$tag 0 0"
    }

    lappend lines "" .control "set num_threads = 1" op "let supply = v(sup)"
    foreach entry $cells {
        set tag [lindex $entry 1]
        lappend lines "let ra_$tag = 0.01 / abs(i(vd_$tag))" "set ra_$tag = \$&ra_$tag"
    }
    foreach entry $cells {
        set tag [lindex $entry 1]
        lappend lines "alter vga_$tag dc = 0" "alter vgb_$tag dc = \$&supply"
    }
    lappend lines op
    foreach entry $cells {
        set tag [lindex $entry 1]
        lappend lines "let rb_$tag = 0.01 / abs(i(vd_$tag))" \
            "let match_$tag = 200 * abs(\$ra_$tag - rb_$tag) / (\$ra_$tag + rb_$tag)" \
            "echo \"ron_a_${tag}_ohm = \$ra_$tag\"" \
            "echo \"ron_b_${tag}_ohm = \$&rb_$tag\"" \
            "echo \"ron_match_${tag}_pct = \$&match_$tag\""
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    command::script swpair
}
