# Exchange-symmetry check on small flat layouts

source [file join [file dirname [file dirname [file normalize [info script]]]] lib files.tcl]
source checks/symmetry.tcl

proc symmetry_run {name} {
    if {[catch {symmetry::check [flat::read tests/cases/$name.flat]} result]} {
        return [list error $result]
    }
    return $result
}

proc symmetry_verdict {name} {
    return [lindex [symmetry_run $name] 0]
}

proc symmetry_report {name} {
    return [join [lindex [symmetry_run $name] 1] \n]
}

named_test symmetry-clean "a switch pair whose rotation swaps GA and GB passes" -body {
    list [symmetry_verdict symmetry_clean] \
        [string match "*rotation about (2.0000, 1.0000) um swapping GA with GB maps 12 shapes, 2 devices and 5 labels*" [symmetry_report symmetry_clean]]
} -result {pass 1}

named_test symmetry-tiling "the same pair cut into other rectangles passes, so the tiling does not matter" -body {
    symmetry_verdict symmetry_tiling
} -result pass

named_test symmetry-mim "a MIM pair whose rotation swaps TA with TB and BA with BB passes" -body {
    symmetry_verdict symmetry_mim
} -result pass

named_test symmetry-step "one rectangle moved by one grid step fails, and both strips are printed" -body {
    set text [symmetry_report symmetry_step]
    list [symmetry_verdict symmetry_step] \
        [string match "*poly GA (1.000, 1.800)-(1.150, 1.805) um, 0.000750 um2, drawn where the image of GB is not*" $text] \
        [string match "*poly GB (2.850, 0.495)-(3.000, 0.500) um, 0.000750 um2, drawn where the image of GA is not*" $text]
} -result {fail 1 1}

named_test symmetry-step-hand "the area left over by a one-step move is twice the moved edge times 0.005 um" -body {
    # The GA poly is 0.150 um wide and moved up by 0.005 um, so its top and bottom edges of
    # 0.150 um move. Left over: 2 * 0.150 * 0.005 = 0.0015 um2, a strip over GA and one over GB.
    regexp {leaves ([0-9.]+) um2 of drawn area uncovered} [symmetry_report symmetry_step] -> area
    expr {abs($area - 2 * 0.150 * 0.005) < 1e-9}
} -result 1

named_test symmetry-label "a pin labelled with the wrong partner fails" -body {
    set text [symmetry_report symmetry_label]
    list [symmetry_verdict symmetry_label] \
        [string match "*label GA on metal1 (0.000, 1.800)-(0.200, 2.000) um: its image (3.800, 0.000)-(4.000, 0.200) um holds a label of GA, not GB*" $text]
} -result {fail 1}

named_test symmetry-partner "a pair of plate nets missing from partners fails" -body {
    set text [symmetry_report symmetry_mim_partner]
    list [symmetry_verdict symmetry_mim_partner] \
        [string match "*metal3 BA (0.000, 0.500)-(3.500, 3.500) um, 10.500000 um2, drawn where the image of BA is not*" $text] \
        [string match "*its image is a device on TB BB, not on TB BA*" $text]
} -result {fail 1 1}

named_test symmetry-touch "a partnered net that touches its own image on the middle line fails" -body {
    set text [symmetry_report symmetry_touch]
    list [symmetry_verdict symmetry_touch] \
        [string match "*metal2 GA (1.200, 0.900)-(2.000, 1.800) um touches its own image (2.000, 0.200)-(2.800, 1.100) um, which would join GA to GB*" $text] \
        [string match "*leaves 0.000000 um2*" $text]
} -result {fail 1 1}

named_test symmetry-wrong-move "a rotation-symmetric pair named as a vertical mirror fails" -body {
    list [symmetry_verdict symmetry_wrong_move] [string match "*fail, vertical about*" [symmetry_report symmetry_wrong_move]]
} -result {fail 1}

named_test symmetry-long "a device whose image is 0.01 um longer fails, with both sizes, although every shape matches" -body {
    set text [symmetry_report symmetry_long]
    list [symmetry_verdict symmetry_long] \
        [string match "*0.150 x 1.000 um: its image (2.850, 0.500)-(3.000, 1.500) um meets a device (2.850, 0.500)-(3.010, 1.500) um of 0.160 x 1.000 um*" $text] \
        [string match "*leaves 0.000000 um2*" $text]
} -result {fail 1 1}

named_test symmetry-no-exchange "a layout that names no exchange fails" -body {
    list [symmetry_verdict symmetry_no_exchange] [string match "*names no exchange*" [symmetry_report symmetry_no_exchange]]
} -result {fail 1}

named_test symmetry-none "exchange none with a reason passes and is listed with it" -body {
    symmetry_report symmetry_none
} -result "symmetry: pass, listed with exchange none: the two devices are drawn apart on purpose"

named_test symmetry-none-bare "exchange none without a reason fails" -body {
    list [symmetry_verdict symmetry_none_bare] [symmetry_report symmetry_none_bare]
} -result {fail {symmetry: fail, exchange none gives no reason}}

named_test symmetry-no-shapes "a layout without shape lines fails" -body {
    list [symmetry_verdict symmetry_no_shapes] [symmetry_report symmetry_no_shapes]
} -result {fail {symmetry: fail, the layout holds no shape lines}}

# unreadable input
foreach {name message} {
    flat_absent       "no flat layout*"
    flat_empty        "*no end line*"
    flat_garbled      "*'x' is not a number"
    flat_cut          "*no end line, so the file is cut short"
    symmetry_garbled  "*symmetry_garbled.flat:14: shape line needs a layer, a net and a rectangle"
} {
    named_test symmetry-[string map {_ -} $name] "symmetry fails on $name" -body {
        lassign [symmetry_run $name] verdict text
        list $verdict [string match $message $text]
    } -result {error 1}
}

named_test symmetry-command "the check run alone exits 1 on a failing layout and 0 on a passing one" -body {
    set failing [catch {exec tclsh checks/symmetry.tcl tests/cases/symmetry_step.flat}]
    set passing [catch {exec tclsh checks/symmetry.tcl tests/cases/symmetry_clean.flat}]
    list $failing $passing
} -result {1 0}

# the built MIM pair, its port labels aside
named_test symmetry-mim-pair2p "every shape and device of cuapair_mim_pair2p lands on its partner's under the rotation" -body {
    set layout [flat::read build/checks/cuapair_mim_pair2p.flat]
    dict set layout labels {}
    lindex [symmetry::check $layout] 0
} -result pass

# flatten in Magic
proc symmetry_flatten {dir params {map {}}} {
    file delete -force $dir
    file mkdir $dir/cells $dir/build/mag $dir/params
    file copy checks $dir/checks
    file copy cells/rules.tcl $dir/cells/
    files::write $dir/build/mag/flatten_mim.mag [string map $map [files::read tests/cases/flatten_mim.mag]]
    if {$params ne ""} { files::write $dir/params/flatten_mim.tcl $params }
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set status [catch {
        exec env CUAPAIR_CELL=flatten_mim PDK_ROOT=$kit sh -c \
            "cd $dir && magic -dnull -noconsole -rcfile $kit/sky130A/libs.tech/magic/sky130A.magicrc checks/flatten.tcl < /dev/null" 2>@1
    } output]
    set lines {}
    if {[file exists $dir/build/checks/flatten_mim.flat]} {
        foreach line [split [files::read $dir/build/checks/flatten_mim.flat] \n] {
            if {[regexp {^(shape|label|exchange|partners) } $line]} { lappend lines $line }
        }
    }
    return [list $status $lines]
}

named_test symmetry-flatten-nets "flatten writes every drawn rectangle with its net, and the labels that are ports" -body {
    lassign [symmetry_flatten $::scratch/symmetry_flatten {} {" 0 TA\n" " 0 TA\nport 1 nsew\n"}] status lines
    set tops {}
    foreach line $lines {
        if {[string match "shape metal4 *" $line] || [string match "shape mimcapcontact *" $line]} {
            lappend tops [lindex $line 2]
        }
    }
    list $status [lsort -unique $tops] [llength [lsearch -all $lines "shape metal3 BA *"]] \
        [lsearch -all -inline $lines "label *"]
} -result {0 {TA TB} 1 {{label metal4 TA 0.540 0.540 0.640 1.740}}}

named_test symmetry-flatten-dict "flatten writes the dict's exchange and one partners line a pair" -body {
    lassign [symmetry_flatten $::scratch/symmetry_flatten_dict "kind mimarray\nexchange rotation\npartners {TA TB BA BB}\n"] status lines
    list $status [lsearch -all -inline -regexp $lines {^(exchange|partners) }]
} -result {0 {{exchange rotation} {partners TA TB} {partners BA BB}}}
