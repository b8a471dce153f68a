# Flat layout of one cell in Magic: CUAPAIR_CELL=NAME magic -dnull -noconsole -rcfile MAGICRC checks/flatten.tcl

source [file join [file dirname [file normalize [info script]]] flat.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] cells rules.tcl]

namespace eval flatten {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # .mag layers by class
    variable classes {
        fet     {nmos nmoslvt nmosmvt pmos pmoslvt pmosmvt pmoshvt mvnmos mvpmos mvnnmos nnmos
                 scnmos scpmos scpmoshvt npd npass ppu}
        diff    {ndiff pdiff ndiffc pdiffc mvndiff mvpdiff mvndiffc mvpdiffc}
        tap_p   {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
        tap_n   {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont}
        li      {locali ndiffc pdiffc psubdiffcont nsubdiffcont polycont viali
                 mvndiffc mvpdiffc mvpsubdiffcont mvnsubdiffcont}
        met1    {metal1 viali via1}
        well_n  {nwell}
        mim     {mimcap mimcapcontact}
        ignored {poly metal2 metal3 metal4 metal5 via2 via3 via4 pwell dnwell
                 checkpaint labels properties end}
    }
}

# .mag rectangles in nm
proc flatten::read_mag {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set unit 10
    set layer ""
    set layers [dict create]
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set unit [expr {10.0 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            set known 0
            dict for {class types} $flatten::classes {
                if {$layer in $types} { set known 1 }
            }
            if {!$known} {
                error "$path: layer '$layer' has no class in checks/flatten.tcl"
            }
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set rect {}
            foreach value [list $x1 $y1 $x2 $y2] {
                lappend rect [expr {round($value * $unit)}]
            }
            dict lappend layers $layer $rect
        }
    }
    return $layers
}

# Rectangles of every layer and the port labels of a .mag file, in nm, with its unit
proc flatten::read_drawn {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set unit 10
    set layer ""
    set layers [dict create]
    set labels {}
    set label ""
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set unit [expr {10.0 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set rect {}
            foreach value [list $x1 $y1 $x2 $y2] {
                lappend rect [expr {round($value * $unit)}]
            }
            if {$layer ni {checkpaint labels properties}} {
                dict lappend layers $layer $rect
            }
        } elseif {[regexp {^rlabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (.+)$} $line -> type x1 y1 x2 y2 text]
                  || [regexp {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ \S+ \d+ \d+ -?\d+ -?\d+ (.+)$} $line -> type x1 y1 x2 y2 text]} {
            set label [list $type $text]
            foreach value [list $x1 $y1 $x2 $y2] {
                lappend label [expr {round($value * $unit)}]
            }
        } elseif {[string match "port *" $line] && $label ne ""} {
            lappend labels $label
            set label ""
        } elseif {[regexp {^[rf]label } $line]} {
            error "[file tail $path]: unreadable label line '$line'"
        }
    }
    return [list $unit $layers $labels]
}

# Node names after merging
proc flatten::find {aliases name} {
    while {[dict exists $aliases $name]} {
        set name [dict get $aliases $name]
    }
    return $name
}

# .ext unit in nm: corners are in lambda over the scale line's last figure
proc flatten::ext_unit {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^scale (\d+) (\d+) (\d+)$} $text -> rscale cscale lscale]} {
        error "[file tail $path] has no scale line"
    }
    return [expr {$lscale / 100000.0}]
}

# Nodes of a .ext file, the substrate among them: name, kind, x and y in nm, and layer
proc flatten::read_nodes {path unit} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set nodes {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^(node|substrate) } $line -> kind]} continue
        if {![regexp {^(?:node|substrate) "([^"]+)" \d+ [-+.0-9eE]+ (-?\d+) (-?\d+) (\S+)( |$)} $line -> name x y layer]} {
            error "[file tail $path]:$number: unreadable $kind line '$line'"
        }
        lappend nodes [list $name $kind [expr {round($x * $unit)}] [expr {round($y * $unit)}] $layer]
    }
    if {[llength $nodes] == 0} {
        error "[file tail $path] holds no node"
    }
    return $nodes
}

proc flatten::describe {node} {
    lassign $node name kind x y layer
    set what [expr {$kind eq "substrate" ? "the substrate" : "a node"}]
    if {$layer eq "space"} {
        return "$what with no shape"
    }
    return "$what at ([um $x], [um $y]) um on $layer"
}

# Magic gives each unconnected piece of a net a node of its own under the net's label, and the
# flat layout names nets alone, so a net in pieces is refused here.
proc flatten::split_nets {nodes} {
    set named [dict create]
    foreach node $nodes {
        dict lappend named [lindex $node 0] $node
    }
    set messages {}
    dict for {name pieces} $named {
        if {[llength $pieces] < 2} continue
        set places {}
        foreach node $pieces { lappend places [describe $node] }
        lappend messages "net $name is in [llength $pieces] unconnected pieces: [join $places {, and }]"
    }
    return $messages
}

proc flatten::whole_nets {path} {
    set split [split_nets [read_nodes $path [ext_unit $path]]]
    if {[llength $split]} {
        error [join $split "; "]
    }
}

# Devices of a .ext file
proc flatten::read_ext {path unit} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set aliases [dict create]
    set devices {}
    foreach line $lines {
        if {[string match "merge *" $line]} {
            lassign $line keyword first second
            set first [find $aliases $first]
            set second [find $aliases $second]
            if {$first ne $second} {
                # keep a labelled name over a generated one
                if {[string match "*#*" $first]} {
                    dict set aliases $first $second
                } else {
                    dict set aliases $second $first
                }
            }
        } elseif {[string match "device *" $line]} {
            set fields $line
            set model [lindex $fields 2]
            set x [expr {round([lindex $fields 3] * $unit)}]
            set y [expr {round([lindex $fields 4] * $unit)}]
            set index 7
            while {[string match "*=*" [lindex $fields $index]]} { incr index }

            # substrate, then the terminals
            set nets {}
            for {set i [expr {$index + 1}]} {$i < [llength $fields]} {incr i 3} {
                lappend nets [lindex $fields $i]
            }
            lappend devices [list $model $x $y $nets]
        }
    }
    set resolved {}
    foreach device $devices {
        lassign $device model x y nets
        set canonical {}
        foreach net $nets { lappend canonical [find $aliases $net] }
        lappend resolved [list $model $x $y $canonical]
    }
    return $resolved
}

# Joined pieces of tiles, each its bounds and area. Tiles are sorted into 2 um buckets first, so
# that an array of many units stays quick.
proc flatten::pieces {tiles} {
    set size 2000
    set buckets [dict create]
    set parent {}
    set index 0
    foreach tile $tiles {
        lassign $tile x1 y1 x2 y2
        for {set i [expr {$x1 / $size}]} {$i <= $x2 / $size} {incr i} {
            for {set j [expr {$y1 / $size}]} {$j <= $y2 / $size} {incr j} {
                dict lappend buckets $i,$j $index
            }
        }
        lappend parent $index
        incr index
    }
    dict for {bucket members} $buckets {
        foreach a $members {
            foreach b $members {
                if {$b <= $a || ![flat::touch [lindex $tiles $a] [lindex $tiles $b]]} continue
                set root_a [root $parent $a]
                set root_b [root $parent $b]
                if {$root_a != $root_b} { lset parent $root_a $root_b }
            }
        }
    }
    set pieces [dict create]
    set index 0
    foreach tile $tiles {
        lassign $tile x1 y1 x2 y2
        set key [root $parent $index]
        set area [expr {($x2 - $x1) * ($y2 - $y1)}]
        if {[dict exists $pieces $key]} {
            lassign [dict get $pieces $key] px1 py1 px2 py2 total
            dict set pieces $key [list [expr {min($px1, $x1)}] [expr {min($py1, $y1)}] \
                [expr {max($px2, $x2)}] [expr {max($py2, $y2)}] [expr {$total + $area}]]
        } else {
            dict set pieces $key [list $x1 $y1 $x2 $y2 $area]
        }
        incr index
    }
    set found {}
    set index 0
    foreach tile $tiles {
        lappend found [dict get $pieces [root $parent $index]]
        incr index
    }
    return $found
}

proc flatten::root {parent i} {
    while {[lindex $parent $i] != $i} { set i [lindex $parent $i] }
    return $i
}

# Gate or plate rectangle of a device: the joined piece of its layer at the device corner
proc flatten::outline {tiles pieces x y layer part} {
    set found ""
    foreach tile $tiles piece $pieces {
        lassign $tile x1 y1 x2 y2
        if {$x >= $x1 && $x < $x2 && $y >= $y1 && $y < $y2} {
            set found $piece
        }
    }
    if {$found eq ""} {
        error "no $layer layer at the device corner ([expr {$x / 1000.0}], [expr {$y / 1000.0}]) um"
    }
    lassign $found gx1 gy1 gx2 gy2 area
    if {$area != ($gx2 - $gx1) * ($gy2 - $gy1)} {
        error "the $part at ([expr {$x / 1000.0}], [expr {$y / 1000.0}]) um is not a rectangle"
    }
    return [list $gx1 $gy1 $gx2 $gy2]
}

# Shapes of every net, each {layer net x1 y1 x2 y2} in nm. Magic selects each extracted node's
# net from the tile that its record names and saves it as a cell of its own, so the nets are
# Magic's own connectivity. The nets together must cover the drawn layers exactly. The box is
# set in Magic's internal unit, which is the .ext file's unit, since a saved .mag may be in
# lambda.
proc flatten::net_shapes {work name nodes unit drawn} {
    set shapes {}
    set index 0
    foreach node $nodes {
        lassign $node net kind x y layer
        if {$layer eq "space"} continue
        set ix [expr {round($x / $unit)}]
        set iy [expr {round($y / $unit)}]
        magic::box values $ix $iy [expr {$ix + 1}] [expr {$iy + 1}]
        magic::select clear
        magic::select net $layer
        set file $work/net[incr index]
        magic::select save $file
        if {![file exists $file.mag]} {
            error "Magic saved no selection of net $net"
        }
        dict for {type rects} [lindex [read_drawn $file.mag] 1] {
            foreach rect $rects { lappend shapes [list $type $net {*}$rect] }
        }
    }
    magic::select clear

    set covered [dict create]
    foreach shape $shapes {
        lassign $shape type net x1 y1 x2 y2
        dict incr covered $type [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    dict for {type rects} $drawn {
        set area 0
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            incr area [expr {($x2 - $x1) * ($y2 - $y1)}]
        }
        set found [expr {[dict exists $covered $type] ? [dict get $covered $type] : 0}]
        if {$found != $area} {
            error "the nets cover [format %.6f [expr {$found / 1e6}]] um2 of $type, which is drawn over [format %.6f [expr {$area / 1e6}]] um2"
        }
    }
    foreach type [dict keys $covered] {
        if {![dict exists $drawn $type]} {
            error "the nets hold $type, which the flat layout does not draw"
        }
    }
    return $shapes
}

# Exchange and partners of the cell's dict, when there is one
proc flatten::declared {name} {
    variable root
    set path [file join $root params $name.tcl]
    if {![file exists $path]} {
        return {}
    }
    set channel [open $path r]
    set body {}
    foreach line [split [read $channel] \n] {
        if {![string match "#*" [string trim $line]]} { append body $line \n }
    }
    close $channel
    set lines {}
    if {[dict exists $body exchange]} {
        lappend lines "exchange [join [dict get $body exchange]]"
    }
    if {[dict exists $body partners] && [dict get $body partners] ne "none"} {
        foreach {first second} [dict get $body partners] {
            lappend lines [list partners $first $second]
        }
    }
    return $lines
}

proc flatten::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc flatten::main {name} {
    variable root
    set here [pwd]
    set work [file join $root build checks $name]
    set output [file join $root build checks $name.flat]
    file delete $output
    rules::check_tech
    file delete -force $work
    file mkdir $work

    # Magic saves into the folder it runs in and looks there first for a cell: the work folder,
    # new and empty, so the cell comes from build/mag. The extraction goes to the work folder too,
    # not to the first folder of the search path.
    cd $work
    set failed [catch {
        magic::path search [file join $root build mag]
        magic::load $name
        magic::flatten ${name}_flat
        magic::load ${name}_flat
        magic::save ${name}_flat
        magic::extract path $work
        magic::extract all
        if {![file exists $work/${name}_flat.ext]} {
            error "Magic wrote no extraction of ${name}_flat"
        }
        whole_nets $work/${name}_flat.ext
        set unit [ext_unit $work/${name}_flat.ext]
        lassign [read_drawn $work/${name}_flat.mag] - drawn labels
        magic::units internal
        magic::snap internal
        set shapes [net_shapes $work $name [read_nodes $work/${name}_flat.ext $unit] $unit $drawn]
    } message options]
    cd $here
    if {$failed} {
        return -options $options $message
    }

    set layers [read_mag $work/${name}_flat.mag]
    set devices [read_ext $work/${name}_flat.ext [ext_unit $work/${name}_flat.ext]]

    # gates on the transistor layers, MIM plates on the capm layer and its contact
    foreach class {fet mim} {
        set tiles($class) {}
        foreach type [dict get $flatten::classes $class] {
            if {[dict exists $layers $type]} { lappend tiles($class) {*}[dict get $layers $type] }
        }
        set pieces($class) [pieces $tiles($class)]
    }

    set lines [list "# flat layout of $name, written by checks/flatten.tcl" "cell $name"]
    foreach device $devices {
        lassign $device model x y nets
        if {[flat::capacitor $model]} {
            set outline [outline $tiles(mim) $pieces(mim) $x $y MIM plate]
        } else {
            set outline [outline $tiles(fet) $pieces(fet) $x $y transistor gate]
        }
        set rect {}
        foreach value $outline { lappend rect [um $value] }
        lappend lines "device $model $rect $nets"
    }
    foreach class {tap_p tap_n well_n diff li met1} {
        set types [dict get $flatten::classes $class]
        if {$class eq "diff"} { lappend types {*}[dict get $flatten::classes fet] }
        foreach type $types {
            if {![dict exists $layers $type]} continue
            foreach rect [dict get $layers $type] {
                set values {}
                foreach value $rect { lappend values [um $value] }
                lappend lines "[string map {_ " "} $class] $values"
            }
        }
    }

    # every drawn layer by net, the port labels, and the dict's exchange
    foreach shape [lsort -index 0 [lsort -index 1 $shapes]] {
        lassign $shape type net x1 y1 x2 y2
        lappend lines [list shape $type $net [um $x1] [um $y1] [um $x2] [um $y2]]
    }
    foreach label $labels {
        lassign $label type net x1 y1 x2 y2
        lappend lines [list label $type $net [um $x1] [um $y1] [um $x2] [um $y2]]
    }
    lappend lines {*}[declared $name]
    lappend lines end

    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
}

# procs alone in tclsh
if {[info commands magic::load] eq ""} return

if {![info exists ::env(CUAPAIR_CELL)]} {
    puts stderr "flatten: set CUAPAIR_CELL to the cell's name"
    exit 2
}
if {[catch {flatten::main $::env(CUAPAIR_CELL)} message]} {
    puts stderr "flatten: $::env(CUAPAIR_CELL): $message"
    exit 1
}
quit -noprompt
