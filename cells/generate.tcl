# One cell in Magic: CUAPAIR_CELL=NAME magic -dnull -noconsole -rcfile MAGICRC cells/generate.tcl

namespace eval generate {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable parts {rules shapes params route device views}
    variable family {defaults numbers check draw ports devices checks}
    variable loaded {}
}

proc generate::parts {} {
    variable here
    variable root
    variable parts
    uplevel #0 [list source [file join $root lib files.tcl]]
    foreach part $parts {
        uplevel #0 [list source [file join $here $part.tcl]]
    }
}

# Kinds on disk
proc generate::kinds {} {
    variable here
    variable parts
    set kinds {}
    foreach path [lsort [glob -nocomplain -directory $here *.tcl]] {
        set name [file rootname [file tail $path]]
        if {$name ni $parts && $name ne "generate"} { lappend kinds $name }
    }
    return $kinds
}

# Loading a kind once
proc generate::kind {name} {
    variable here
    variable parts
    variable family
    variable loaded
    if {$name in $loaded} { return $name }

    set kinds [kinds]
    if {$name in $parts || $name eq "generate"} {
        error "kind '$name' names a part of the generator, not a kind (kinds: $kinds)"
    }
    if {$name ni $kinds} {
        error "kind '$name' is not built, as cells/$name.tcl does not exist (kinds: $kinds)"
    }
    if {[catch {uplevel #0 [list source [file join $here $name.tcl]]} message]} {
        error "cells/$name.tcl: $message"
    }
    set missing {}
    foreach procedure $family {
        if {[info procs ::${name}::$procedure] eq ""} { lappend missing ${name}::$procedure }
    }
    if {[llength $missing]} {
        error "cells/$name.tcl lacks [join $missing {, }] (a kind defines $family)"
    }
    lappend loaded $name
    return $name
}

proc generate::path {relative} {
    variable root
    return [file join $root $relative]
}

proc generate::outputs {name} {
    return [list build/mag/$name.mag build/views/spice/$name.spice build/views/lef/$name.lef]
}

# Views are written under a hidden name first, which no *.mag or *.spice glob picks up
proc generate::temporary {relative} {
    return [file join [file dirname $relative] .[file tail $relative]]
}

# Views removed, those left returned
proc generate::clear {name} {
    set left {}
    foreach relative [outputs $name] {
        foreach candidate [list $relative [temporary $relative]] {
            catch {file delete [path $candidate]}
            if {[file exists [path $candidate]]} { lappend left $candidate }
        }
    }
    return $left
}

# Geometry and view texts
proc generate::build {name} {
    set params [params::check [params::load [path params/$name.tcl]] $name]
    shapes::reset
    ::[dict get $params kind]::draw $params
    lassign [shapes::bbox] x1 y1
    shapes::shift [expr {-$x1}] [expr {-$y1}]
    return [dict create params $params spice [views::spice $params] lef [views::lef $params]]
}

proc generate::place_box {x1 y1 x2 y2} {
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] { lappend corners [shapes::um $value]um }
    magic::box {*}$corners
}

# Layers are painted before contacts, so that each contact lands on its layers. Magic's save
# reports a file it cannot write only on its console, so the file is looked for afterwards.
proc generate::draw {name relative} {
    set order {nwell ndiff psd nsd poly nfetlvt nfet li m1 m2 m3 m4 mimcap ndc psc nsc pc mcon via1 via2 via3 mimcc}
    foreach rect $shapes::rects {
        if {[lindex $rect 0] ni $order} {
            error "no paint order for layer [lindex $rect 0]"
        }
    }
    magic::load $name

    foreach layer $order {
        foreach rect $shapes::rects {
            lassign $rect kind x1 y1 x2 y2
            if {$kind ne $layer} continue
            place_box $x1 $y1 $x2 $y2
            magic::paint $layer
        }
    }

    # labels of one net share a port
    set ports [dict create]
    foreach label $shapes::labels {
        lassign $label net layer x1 y1 x2 y2
        if {![dict exists $ports $net]} {
            dict set ports $net [expr {[dict size $ports] + 1}]
        }
        place_box $x1 $y1 $x2 $y2
        magic::label $net c $layer
        magic::port make [dict get $ports $net]
    }

    magic::save [path $relative]
    if {![file exists [path $relative]]} {
        error "Magic could not write $relative"
    }
}

# All three views moved in together
proc generate::main {name} {
    if {[llength [clear $name]]} {
        error "a view of an earlier run cannot be removed, so the cell is not drawn"
    }
    rules::check_tech
    set views [build $name]

    foreach folder {build/mag build/views/spice build/views/lef} { file mkdir [path $folder] }
    lassign [outputs $name] mag spice lef
    draw $name [temporary $mag]
    files::write [path [temporary $spice]] [dict get $views spice]
    files::write [path [temporary $lef]] [dict get $views lef]
    foreach relative [outputs $name] {
        file rename [path [temporary $relative]] [path $relative]
    }
}

# Parts alone outside Magic
if {[info commands magic::tech] eq "" && [info commands tech] eq ""} {
    generate::parts
    return
}

if {![info exists ::env(CUAPAIR_CELL)]} {
    puts stderr "generate: set CUAPAIR_CELL to the cell's name"
    exit 2
}

# Any error, in a part as it is sourced too, removes every view of the cell and ends Magic
# with status 1. An error that reached Magic would end the script with status 0.
if {[catch {
    generate::parts
    generate::main $::env(CUAPAIR_CELL)
} message options]} {
    catch {
        puts stderr "generate: $::env(CUAPAIR_CELL): $message"
        set left [generate::clear $::env(CUAPAIR_CELL)]
        if {[llength $left]} {
            puts stderr "generate: $::env(CUAPAIR_CELL): [join $left {, }] cannot be removed"
        }
        if {[info exists ::env(CUAPAIR_DEBUG)]} { puts stderr [dict get $options -errorinfo] }
    }
    exit 1
}
quit -noprompt
