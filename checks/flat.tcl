# Flat layout reader

# Each check file enters its name and namespace in checks
namespace eval flat {
    variable checks
}

# A file without its end line was cut short, so it is refused
proc flat::read {path} {
    if {![file exists $path]} {
        error "no flat layout $path"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set layout [dict create cell "" devices {} tap_p {} tap_n {} well_n {} diff {} li {} met1 {} \
                    shapes {} labels {} exchange {} partners {}]
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} continue
        if {$ended} {
            error "$path:$number: text after the end line"
        }
        if {[catch {llength $line}]} {
            error "$path:$number: unreadable line '$line'"
        }
        set keyword [lindex $line 0]
        switch -- $keyword {
            cell {
                if {[llength $line] != 2} { error "$path:$number: cell line needs one name" }
                dict set layout cell [lindex $line 1]
            }
            device {
                if {[llength $line] < 8} { error "$path:$number: device line needs a model, a rectangle and nets" }
                set rect [rectangle $path $number [lrange $line 2 5]]
                if {[capacitor [lindex $line 1]] && [llength $line] != 8} {
                    error "$path:$number: a MIM capacitor needs two plate nets, top then bottom"
                }
                dict lappend layout devices [list [lindex $line 1] {*}$rect [lrange $line 6 end]]
            }
            tap {
                if {[llength $line] != 6 || [lindex $line 1] ni {p n}} {
                    error "$path:$number: tap line needs p or n and a rectangle"
                }
                dict lappend layout tap_[lindex $line 1] [rectangle $path $number [lrange $line 2 5]]
            }
            well {
                if {[llength $line] != 6 || [lindex $line 1] ne "n"} {
                    error "$path:$number: well line needs n and a rectangle"
                }
                dict lappend layout well_n [rectangle $path $number [lrange $line 2 5]]
            }
            diff - li - met1 {
                if {[llength $line] != 5} { error "$path:$number: $keyword line needs a rectangle" }
                dict lappend layout $keyword [rectangle $path $number [lrange $line 1 4]]
            }
            shape - label {
                if {[llength $line] != 7} { error "$path:$number: $keyword line needs a layer, a net and a rectangle" }
                set values [lrange $line 3 6]
                if {$keyword eq "shape"} {
                    set rect [rectangle $path $number $values]
                } else {
                    set rect [point_or_rectangle $path $number $values]
                }
                dict lappend layout ${keyword}s [list [lindex $line 1] [lindex $line 2] {*}$rect]
            }
            exchange {
                if {[dict get $layout exchange] ne ""} { error "$path:$number: a second exchange line" }
                if {[llength $line] < 2} { error "$path:$number: exchange line needs a move" }
                dict set layout exchange [lrange $line 1 end]
            }
            partners {
                if {[llength $line] != 3} { error "$path:$number: partners line needs two nets" }
                dict lappend layout partners [lrange $line 1 2]
            }
            end {
                set ended 1
            }
            default {
                error "$path:$number: unknown line '$line'"
            }
        }
    }
    if {!$ended} {
        error "$path: no end line, so the file is cut short"
    }
    if {[dict get $layout cell] eq ""} {
        error "$path: no cell line"
    }
    return $layout
}

proc flat::rectangle {path number values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$path:$number: '$value' is not a number"
        }
    }
    lassign $values x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "$path:$number: empty rectangle $values"
    }
    return $values
}

# A label may be a point or a line
proc flat::point_or_rectangle {path number values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$path:$number: '$value' is not a number"
        }
    }
    lassign $values x1 y1 x2 y2
    if {$x2 < $x1 || $y2 < $y1} {
        error "$path:$number: inverted rectangle $values"
    }
    return $values
}

# Magic joins two rectangles along a shared edge, never at a shared corner alone
proc flat::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    if {$ax1 > $bx2 || $bx1 > $ax2 || $ay1 > $by2 || $by1 > $ay2} { return 0 }
    return [expr {($ax1 < $bx2 && $bx1 < $ax2) || ($ay1 < $by2 && $by1 < $ay2)}]
}

proc flat::supply {net} {
    return [expr {$net in {VSS VDD}}]
}

# MIM units are told from transistors by their model
proc flat::capacitor {model} {
    return [expr {$model eq "sky130_fd_pr__cap_mim_m3_1"}]
}

# Transistors, capacitors or none. A cell of both is refused, because no check here judges a
# transistor row or a group beside MIM units.
proc flat::family {devices} {
    set transistors 0
    set capacitors 0
    foreach device $devices {
        if {[capacitor [lindex $device 0]]} { incr capacitors } else { incr transistors }
    }
    if {$transistors && $capacitors} {
        error "the layout holds $transistors transistors and $capacitors MIM capacitors, and the checks take a cell of one or the other"
    }
    if {$capacitors} { return capacitor }
    if {$transistors} { return transistor }
    return none
}

# Dummy devices
proc flat::dummy {nets} {
    if {[llength $nets] == 3} {
        return [supply [lindex $nets 0]]
    }
    foreach net $nets {
        if {![supply $net]} { return 0 }
    }
    return 1
}

# One check from the command line
proc flat::main {check namespace arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh checks/$check.tcl build/checks/NAME.flat"
        exit 2
    }
    if {[catch {${namespace}::check [read [lindex $arguments 0]]} result]} {
        puts "$check: fail, $result"
        exit 1
    }
    lassign $result verdict lines
    puts [join $lines \n]
    exit [expr {$verdict ne "pass"}]
}
