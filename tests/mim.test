# The MIM array testbench on stand-in arrays of ideal caps and on one unit of the kit's cap

source benches/mim.tcl

# Bench status and output
proc mim_run {netlist {header tests/cases/swpair_header.spice}} {
    set dir $::scratch/mim/[file rootname [file tail $netlist]]
    file mkdir $dir
    if {[file extension $netlist] eq ""} {
        set netlist tests/cases/$netlist.spice
    }
    set status [catch {exec env SIGNOFF_HEADER=[file normalize $header] \
                           SIGNOFF_NETLIST=[file normalize $netlist] \
                           SIGNOFF_DIR=$dir tclsh benches/mim.tcl 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "tclsh did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# 2 and 2.02 pF differ by 200 x 0.02 / 4.02 = 0.995 %, whichever is the larger. Each plate's
# capacitance to VSS is taken over its own cap, so 0.12 pF under 2.02 pF is 5.94 %. The 0.05 pF
# between the two top plates reaches neither cap.
named_test mimbench-standin "ideal caps read as such, A smaller and B smaller, and a single cap" -body {
    mim_run mim_standin
} -result [list 0 [join {
    "c_a_lo_pf = 2" "bottom_a_lo_pct = 5" "top_a_lo_pct = 0.5"
    "c_b_lo_pf = 2.02" "bottom_b_lo_pct = 5.94059" "top_b_lo_pct = 0.990099" "match_lo_pct = 0.995025"
    "c_a_hi_pf = 2.02" "bottom_a_hi_pct = 5.94059" "top_a_hi_pct = 0.990099"
    "c_b_hi_pf = 2" "bottom_b_hi_pct = 5" "top_b_hi_pct = 0.5" "match_hi_pct = 0.995025"
    "c_a_one_pf = 5" "bottom_a_one_pct = 5" "top_a_one_pct = 0.6"
} \n]]

foreach {case message} {
    mim_ports    "mim: cuapair_mim_swapped has ports 'BA TA VSS', not TX for each cap, then BX, then VSS"
    mim_noletter "mim: cuapair_mim_bare has ports 'VSS', not TX for each cap, then BX, then VSS"
    mim_unnamed  "mim: mim_pair2p is not named cuapair_mim_TAG *"
    mim_garbled  "mim: */tests/cases/mim_garbled.spice holds no subcircuit"
    mim_missing  "mim: no file */tests/cases/mim_missing.spice"
    mim_nomodel  "mim: ngspice failed on */mim.sp, see */mim.log"
} {
    named_test mimbench-refuses-[string range $case 4 end] "the bench exits 1 on $case.spice" -body {
        lassign [mim_run $case] status output
        list $status [string match $message $output]
    } -result {1 1}
}

named_test mimbench-refuses-noheader "the bench exits 1 when the header is missing" -body {
    mim_run mim_standin tests/cases/mim_noheader.spice
} -match glob -result {1 {mim: no file */tests/cases/mim_noheader.spice}}

named_test mimbench-refuses-nodir "the bench exits 1 when signoff gives it no folder" -body {
    set status [catch {exec env -u SIGNOFF_DIR SIGNOFF_HEADER=[file normalize tests/cases/swpair_header.spice] \
                           SIGNOFF_NETLIST=[file normalize tests/cases/mim_standin.spice] \
                           tclsh benches/mim.tcl} output]
    list $status [string match "mim: SIGNOFF_DIR is not set*" $output]
} -result {1 1}

# Hand calculation from the coefficients of the kit's combined library at tt: each side grows by
# sw_cap_mim_dw, 0.15 um, to 15.80 um, and the area coefficient sw_cap_mim_ca is 2.0 fF/um2, so
# C = 2.0 x 15.80 x 15.80 = 499.28 fF. The edge growth is the library's perimeter term, 0.3 fF
# for each um of w + l.
proc mim_kit_header {} {
    set header $::scratch/mim/kit_header.spice
    file mkdir [file dirname $header]
    files::write $header ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt\n.param vdd=1.2\n"
    return $header
}

named_test mimbench-kit-unit "one 15.65 um unit of the kit's cap reads 0.4993 pF at tt within 2 %" -body {
    lassign [mim_run mim_unit [mim_kit_header]] status output
    regexp {c_a_unit_pf = (\S+)} $output -> value
    list $status [expr {abs($value / 0.49928 - 1) <= 0.02}]
} -result {0 1}

# The coupling pair's committed view holds four such units a cap: 4 x 499.28 fF = 1.9971 pF, and
# its sixteen dummies, both plates on VSS, reach neither cap.
named_test mimbench-kit-pair "each cap of the committed view of cuapair_mim_pair2p reads 1.997 pF at tt within 2 %" -body {
    lassign [mim_run views/spice/cuapair_mim_pair2p.spice [mim_kit_header]] status output
    regexp {c_a_pair2p_pf = (\S+)} $output -> first
    regexp {c_b_pair2p_pf = (\S+)} $output -> second
    list $status [expr {abs($first / 1.9971 - 1) <= 0.02}] [expr {abs($second / 1.9971 - 1) <= 0.02}]
} -result {0 1 1}
