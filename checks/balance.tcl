# Wiring-balance check

namespace eval balance {
    variable floor 0.01
    variable fraction 0.001
    variable ground {0 VSS}
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# Number with an optional SPICE scale and an optional farad unit, in SI units
proc balance::value {text} {
    variable scales
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$}
    if {![regexp -nocase $pattern $text -> number scale]} {
        error "'$text' is not a number"
    }
    if {$scale eq ""} { return [expr {double($number)}] }
    return [expr {$number * [dict get $scales [string tolower $scale]]}]
}

# Union of nodes joined by a wiring resistor
proc balance::root {parents node} {
    while {[dict get $parents $node] ne $node} {
        set node [dict get $parents $node]
    }
    return $node
}

proc balance::join_nodes {parentsName a b} {
    upvar 1 $parentsName parents
    foreach node [list $a $b] {
        if {![dict exists $parents $node]} { dict set parents $node $node }
    }
    set a [root $parents $a]
    set b [root $parents $b]
    if {$a ne $b} { dict set parents $a $b }
}

# Magic splits each net into nodes joined by wiring resistors, so the nodes are merged back into
# nets first. Every R line of the extraction is wiring, which is why two ports joined by one fail.
proc balance::read {path} {
    variable ground
    if {![file isfile $path]} {
        error "no extracted netlist $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # continuation lines joined
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    # elements
    set ports {}
    set opened 0
    set ended 0
    set parents [dict create]
    set capacitors {}
    foreach entry $lines {
        lassign $entry number line
        if {$line eq "" || [string match {\**} $line]} continue
        set where "$path:$number"
        if {[catch {llength $line}]} {
            error "$where: unreadable line '$line'"
        }
        set keyword [string tolower [lindex $line 0]]
        if {$keyword eq ".end"} { break }
        if {$ended} {
            error "$where: line after .ends '$line'"
        }
        if {$keyword eq ".subckt"} {
            if {$opened} { error "$where: a second .subckt, and the netlist must be flat" }
            if {[llength $line] < 3} { error "$where: .subckt line without ports" }
            set opened 1
            set ports [lrange $line 2 end]
            foreach port $ports { join_nodes parents $port $port }
            continue
        }
        if {!$opened} {
            error "$where: line before .subckt '$line'"
        }
        if {$keyword eq ".ends"} {
            set ended 1
            continue
        }
        set nodes {}
        switch -- [string index $keyword 0] {
            c - r {
                if {[llength $line] != 4} {
                    error "$where: '$line' needs a name, two nodes and a value"
                }
                lassign $line name a b text
                if {[catch {value $text} farads]} {
                    error "$where: '$line': $farads"
                }
                if {$farads < 0} {
                    error "$where: '$line' has a negative value"
                }
                join_nodes parents $a $a
                join_nodes parents $b $b
                if {[string index $keyword 0] eq "r"} {
                    join_nodes parents $a $b
                } else {
                    lappend capacitors [list $a $b [expr {$farads * 1e15}]]
                }
            }
            x {
                foreach word [lrange $line 1 end] {
                    if {[string first = $word] < 0} { lappend nodes $word }
                }
                set nodes [lrange $nodes 0 end-1]
            }
            m { set nodes [lrange $line 1 4] }
            d { set nodes [lrange $line 1 2] }
            default {
                error "$where: the check does not read '$line'"
            }
        }
        foreach node $nodes { join_nodes parents $node $node }
    }
    if {!$opened} {
        error "$path holds no .subckt"
    }
    if {!$ended} {
        error "$path ends without .ends"
    }

    # net of each node, named after its port, and every ground node as one net
    set names [dict create]
    foreach node [dict keys $parents] {
        dict lappend names [root $parents $node] $node
    }
    set nets [dict create]
    dict for {top members} $names {
        set named [lsort [lmap node $members { expr {$node in $ports ? $node : [continue]} }]]
        if {[llength $named] > 1} {
            error "$path: wiring resistors join the ports [join $named { and }]"
        }
        set net [expr {[llength $named] ? [lindex $named 0] : [lindex [lsort $members] 0]}]
        if {[llength [lmap node $members { expr {$node in $ground ? 1 : [continue]} }]]} {
            set net ground
        }
        foreach node $members { dict set nets $node $net }
    }

    # parallel capacitors summed, those within one net left out
    set couplings [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor a b femtofarads
        set pair [lsort [list [dict get $nets $a] [dict get $nets $b]]]
        if {[lindex $pair 0] eq [lindex $pair 1]} continue
        if {[dict exists $couplings $pair]} {
            set femtofarads [expr {[dict get $couplings $pair] + $femtofarads}]
        }
        dict set couplings $pair $femtofarads
    }
    return [dict create nets [lsort -unique [concat [dict values $nets] ground]] couplings $couplings]
}

proc balance::coupling {netlist a b} {
    set pair [lsort [list $a $b]]
    if {[dict exists $netlist couplings $pair]} {
        return [dict get $netlist couplings $pair]
    }
    return 0.0
}

# Partner of every net in the pairs
proc balance::images {netlist pairs} {
    variable ground
    if {[llength $pairs] == 0} {
        error "no partner pairs given"
    }
    set images [dict create]
    foreach pair $pairs {
        if {[llength $pair] != 2 || [lindex $pair 0] eq [lindex $pair 1]} {
            error "partner pair '$pair' is not two different nets"
        }
        foreach net $pair other [lreverse $pair] {
            if {$net in $ground || $net eq "ground"} {
                error "partner net $net is ground"
            }
            if {[dict exists $images $net]} {
                error "net $net is in two partner pairs"
            }
            if {$net ni [dict get $netlist nets]} {
                error "partner net $net is not in the netlist"
            }
            dict set images $net $other
        }
    }
    return $images
}

proc balance::name {images net} {
    if {[dict exists $images $net]} {
        return "$net/[dict get $images $net]"
    }
    return $net
}

# Each partner's capacitance to every other net is compared with its partner's capacitance to
# that net's image, so TA to BA is set against TB to BB and not TB to BA.
proc balance::compare {netlist pairs} {
    variable floor
    variable fraction
    set images [images $netlist $pairs]
    set lines {}
    set verdict pass
    set worst {}
    set worst_excess -1.0
    foreach pair $pairs {
        lassign $pair first second
        foreach net [dict get $netlist nets] {
            if {$net in $pair} continue
            set image [expr {[dict exists $images $net] ? [dict get $images $net] : $net}]
            set a [coupling $netlist $first $net]
            set b [coupling $netlist $second $image]
            set difference [expr {abs($a - $b)}]
            set tolerance [expr {max($floor, $fraction * max($a, $b))}]
            set excess [expr {$difference / $tolerance}]
            set text [format "%s/%s to %s: %.4f and %.4f fF, %.4f fF apart against %.4f fF" \
                $first $second [name $images $net] $a $b $difference $tolerance]
            if {$difference > $tolerance + 1e-9} {
                set verdict fail
                append text ", too far"
            }
            lappend lines "balance: $text"
            if {$excess > $worst_excess} {
                set worst_excess $excess
                set worst $text
            }
        }
    }
    lappend lines "balance: $verdict, worst $worst"
    return [list $verdict $lines]
}

# Verdict and report lines. A netlist or pair list that cannot be read fails.
proc balance::check {path pairs} {
    if {[catch {compare [read $path] $pairs} result]} {
        return [list fail [list "balance: fail, $result"]]
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
        puts stderr "usage: tclsh checks/balance.tcl build/extracted/NAME.spice NET PARTNER ..."
        exit 2
    }
    lassign [balance::check [lindex $argv 0] [lmap {a b} [lrange $argv 1 end] { list $a $b }]] verdict lines
    puts [join $lines \n]
    exit [expr {$verdict ne "pass"}]
}
