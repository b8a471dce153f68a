# The switch-pair testbench on stand-in pairs of ideal switches

source benches/swpair.tcl

# Bench status and output
proc swpair_run {netlist {header swpair_header}} {
    set dir $::scratch/swpair/$netlist
    file mkdir $dir
    set status [catch {exec env SIGNOFF_HEADER=[file normalize tests/cases/$header.spice] \
                           SIGNOFF_NETLIST=[file normalize tests/cases/$netlist.spice] \
                           SIGNOFF_DIR=$dir tclsh benches/swpair.tcl 2>@1} output options]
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

proc swpair_log {text} {
    if {[catch {command::read_log $text {ron_a_x_ohm ron_b_x_ohm ron_match_x_pct}} result]} {
        return "error: $result"
    }
    return $result
}

# Switches of 100 and 102 ohm give 200 * 2 / 202 = 1.9802 % whichever of A and B is the lower,
# and the pairs come out in the netlist's order. The second pair's VDD port is tied to the supply.
named_test swpair-standin "ideal switches of 100 and 102 ohm read as such, A lower and B lower" -body {
    swpair_run swpair_standin
} -result [list 0 [join {
    "ron_a_lo_ohm = 100" "ron_b_lo_ohm = 102" "ron_match_lo_pct = 1.9802"
    "ron_a_hi_ohm = 102" "ron_b_hi_ohm = 100" "ron_match_hi_pct = 1.9802"
} \n]]

foreach {case message} {
    swpair_ports   "swpair: cuapair_swpair_onegate has ports 'D S G VSS', not 'D S GA GB VSS' with or without VDD"
    swpair_unnamed "swpair: pair_w8 is not named cuapair_swpair_TAG *"
    swpair_garbled "swpair: */tests/cases/swpair_garbled.spice holds no subcircuit"
    swpair_missing "swpair: no file */tests/cases/swpair_missing.spice"
    swpair_nomodel "swpair: ngspice failed on */swpair.sp, see */swpair.log"
} {
    named_test swpair-refuses-[string range $case 7 end] "the bench exits 1 on $case.spice" -body {
        lassign [swpair_run $case] status output
        list $status [string match $message $output]
    } -result {1 1}
}

named_test swpair-refuses-noheader "the bench exits 1 when the header is missing" -body {
    swpair_run swpair_standin swpair_noheader
} -match glob -result {1 {swpair: no file */tests/cases/swpair_noheader.spice}}

named_test swpair-refuses-nodir "the bench exits 1 when signoff gives it no folder" -body {
    set status [catch {exec env -u SIGNOFF_DIR SIGNOFF_HEADER=[file normalize tests/cases/swpair_header.spice] \
                           SIGNOFF_NETLIST=[file normalize tests/cases/swpair_standin.spice] \
                           tclsh benches/swpair.tcl} output]
    list $status [string match "swpair: SIGNOFF_DIR is not set*" $output]
} -result {1 1}

named_test swpair-log "the figures are taken in the bench's order" -body {
    swpair_log "ron_match_x_pct = 1.5\nron_b_x_ohm = 101\nNote: done\nron_a_x_ohm = 100\n"
} -result {{ron_a_x_ohm = 100} {ron_b_x_ohm = 101} {ron_match_x_pct = 1.5}}

named_test swpair-log-error "an ngspice error voids the run though every figure is printed" -body {
    swpair_log "Error: no such vector vd_x\nron_a_x_ohm = 100\nron_b_x_ohm = 101\nron_match_x_pct = 1.5\n"
} -result {error: ngspice: Error: no such vector vd_x}

named_test swpair-log-missing "a figure that ngspice did not print fails" -body {
    swpair_log "ron_a_x_ohm = 100\nron_match_x_pct = 1.5\n"
} -result {error: ngspice printed no ron_b_x_ohm}

named_test swpair-log-twice "a figure printed twice fails" -body {
    swpair_log "ron_a_x_ohm = 100\nron_a_x_ohm = 100\nron_b_x_ohm = 101\nron_match_x_pct = 1.5\n"
} -result {error: ron_a_x_ohm is printed twice}

named_test swpair-log-word "a figure that is not a number fails" -body {
    swpair_log "ron_a_x_ohm = \$ra_x\nron_b_x_ohm = 101\nron_match_x_pct = 1.5\n"
} -result {error: ron_a_x_ohm = $ra_x is not a number}
