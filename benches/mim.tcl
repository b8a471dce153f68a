# MIM array testbench, run by signoff as a command at each corner and sample

source [file join [file dirname [file normalize [info script]]] lib command.tcl]

# One frequency, low enough that the unit's series resistance (a few ohm) moves the reading by
# far less than a ppm
namespace eval mim {
    variable prefix cuapair_mim_
    variable frequency 1e6
}

# Subcircuits in netlist order, each with its tag and cap letters. Ports are TX for each letter,
# then BX in the same order, then VSS.
proc mim::cells {path} {
    variable prefix
    set cells {}
    foreach line [split [files::read $path] \n] {
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> cell rest]} continue
        set ports [string toupper [regexp -all -inline {\S+} $rest]]
        set tag [string range $cell [string length $prefix] end]
        if {![string match $prefix* $cell] || ![regexp {^[A-Za-z0-9]+$} $tag]} {
            error "$cell is not named ${prefix}TAG with a TAG of letters and digits, so its figures have no name"
        }
        set letters {}
        foreach port $ports {
            if {[regexp {^T([A-Z])$} $port -> letter]} { lappend letters $letter }
        }
        set expected {}
        foreach letter $letters { lappend expected T$letter }
        foreach letter $letters { lappend expected B$letter }
        lappend expected VSS
        if {[llength $letters] == 0 || $ports ne $expected} {
            error "$cell has ports '$ports', not TX for each cap, then BX, then VSS"
        }
        lappend cells [list $cell [string tolower $tag] $letters]
    }
    if {[llength $cells] == 0} {
        error "$path holds no subcircuit"
    }
    return $cells
}

proc mim::figures {cells} {
    set names {}
    foreach entry $cells {
        lassign $entry cell tag letters
        foreach letter [string tolower $letters] {
            lappend names c_${letter}_${tag}_pf bottom_${letter}_${tag}_pct top_${letter}_${tag}_pct
        }
        if {[llength $letters] > 1} {
            lappend names match_${tag}_pct
        }
    }
    return $names
}

# Every port is held by a source of its own, so that the current in each is the charge that one
# driven plate couples to that port alone. A cap is the current at its bottom plate with its top
# plate driven; a plate's capacitance to VSS is the current in VSS's source with that plate driven.
proc mim::deck {header netlist cells} {
    variable frequency
    set lines [list "* cuapair MIM arrays: each cap, each plate's capacitance to VSS, and the match of a pair" \
                   ".include $header" ".include $netlist"]
    foreach entry $cells {
        lassign $entry cell tag letters
        set nodes {}
        set sources {}
        foreach port [concat [lmap letter $letters {string cat T $letter}] [lmap letter $letters {string cat B $letter}] VSS] {
            set node [string tolower $port]_$tag
            lappend nodes $node
            lappend sources "V$node $node 0 dc 0 ac 0"
        }
        lappend lines "" "X$tag $nodes $cell" {*}$sources
    }

    set omega [expr {2 * 3.141592653589793 * $frequency}]
    lappend lines "" .control "set num_threads = 1"
    foreach entry $cells {
        lassign $entry cell tag letters
        foreach letter [string tolower $letters] {
            set top t${letter}_$tag
            set bottom b${letter}_$tag
            set vss vss_$tag
            lappend lines "alter v$top acmag = 1" "ac lin 1 $frequency $frequency" \
                "let c_$letter = abs(imag(i(v$bottom))) / $omega" \
                "let top_$letter = abs(imag(i(v$vss))) / $omega" \
                "set c_${letter}_$tag = \$&c_$letter" "set top_${letter}_$tag = \$&top_$letter" \
                "alter v$top acmag = 0" "alter v$bottom acmag = 1" "ac lin 1 $frequency $frequency" \
                "let bottom_$letter = abs(imag(i(v$vss))) / $omega" \
                "set bottom_${letter}_$tag = \$&bottom_$letter" \
                "alter v$bottom acmag = 0"
        }
    }
    foreach entry $cells {
        lassign $entry cell tag letters
        set letters [string tolower $letters]
        foreach letter $letters {
            lappend lines "let value = \$c_${letter}_$tag" \
                "let picofarad = value * 1e12" \
                "let bottom = 100 * \$bottom_${letter}_$tag / value" \
                "let top = 100 * \$top_${letter}_$tag / value" \
                "echo \"c_${letter}_${tag}_pf = \$&picofarad\"" \
                "echo \"bottom_${letter}_${tag}_pct = \$&bottom\"" \
                "echo \"top_${letter}_${tag}_pct = \$&top\""
        }

        # the greatest difference of two caps, over their mean
        if {[llength $letters] > 1} {
            lappend lines "let match = 0"
            foreach first $letters {
                foreach second $letters {
                    if {$first >= $second} continue
                    lappend lines "let pair = 200 * abs(\$c_${first}_$tag - \$c_${second}_$tag) / (\$c_${first}_$tag + \$c_${second}_$tag)" \
                        "if pair > match" "let match = pair" "end"
                }
            }
            lappend lines "echo \"match_${tag}_pct = \$&match\""
        }
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    command::script mim
}
