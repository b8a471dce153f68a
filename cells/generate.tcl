# Draws one primitive from params/NAME.tcl into build/mag, build/views/spice and build/views/lef.
# Run in Magic from the project root: CUAPAIR_CELL=NAME magic -dnull -noconsole -rcfile $MAGICRC cells/generate.tcl

namespace eval generate {
    variable here [file dirname [file normalize [info script]]]
}

foreach part {rules shapes params route device ring swpair views} {
    source [file join $generate::here $part.tcl]
}

proc generate::outputs {name} {
    return [list build/mag/$name.mag build/views/spice/$name.spice build/views/lef/$name.lef]
}

# Geometry and view texts of one cell, in plain Tcl
proc generate::build {name} {
    set params [params::check [params::load params/$name.tcl] $name]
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

# Magic paints layers before contacts, so each contact lands on its layers
proc generate::draw {name} {
    set order {nwell ndiff psd nsd poly nfetlvt nfet li m1 m2 ndc psc nsc pc mcon via1}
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
    set index 0
    foreach label $shapes::labels {
        lassign $label net layer x1 y1 x2 y2
        place_box $x1 $y1 $x2 $y2
        magic::label $net c $layer
        magic::port make [incr index]
    }
    magic::save build/mag/$name
}

proc generate::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc generate::main {name} {
    foreach path [outputs $name] { file delete $path }
    rules::check_tech
    set views [build $name]
    foreach folder {build/mag build/views/spice build/views/lef} { file mkdir $folder }
    draw $name
    write build/views/spice/$name.spice [dict get $views spice]
    write build/views/lef/$name.lef [dict get $views lef]
}

if {[info commands magic::tech] ne "" || [info commands tech] ne ""} {
    if {![info exists ::env(CUAPAIR_CELL)]} {
        puts stderr "generate: set CUAPAIR_CELL to the cell's name"
        exit 2
    }
    if {[catch {generate::main $::env(CUAPAIR_CELL)} message]} {
        foreach path [generate::outputs $::env(CUAPAIR_CELL)] { file delete $path }
        puts stderr "generate: $::env(CUAPAIR_CELL): $message"
        if {[info exists ::env(CUAPAIR_DEBUG)]} { puts stderr $::errorInfo }
        exit 1
    }
    quit -noprompt
}
