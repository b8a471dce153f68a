# Wiring-balance check on small netlists written by hand

source checks/balance.tcl

proc balance_run {name pairs} {
    return [balance::check tests/cases/$name.spice $pairs]
}

proc balance_worst {name pairs} {
    return [lindex [balance_run $name $pairs] 1 end]
}

# limits
named_test balance-clean "a pair with equal couplings passes, nodes merged through resistors and parallel caps summed" -body {
    # GA reaches D through 0.6 fF and 0.61 fF on two nodes, GB through 1.21 fF. GB reaches S
    # through 0.0005 pF and 1.5 fF. GA goes to VSS and GB to node 0 with 1.5 fF each.
    lassign [balance_run balance_clean {{GA GB}}] verdict lines
    list $verdict [lsearch -inline $lines "*GA/GB to D:*"] [lsearch -inline $lines "*GA/GB to S:*"] \
        [lsearch -inline $lines "*GA/GB to ground:*"]
} -result {pass {balance: GA/GB to D: 1.2100 and 1.2100 fF, 0.0000 fF apart against 0.0100 fF} {balance: GA/GB to S: 2.0000 and 2.0000 fF, 0.0000 fF apart against 0.0100 fF} {balance: GA/GB to ground: 1.5000 and 1.5000 fF, 0.0000 fF apart against 0.0100 fF}}

named_test balance-off-first "D to GA 0.02 fF over D to GB fails" -body {
    balance_worst balance_off_first {{GA GB}}
} -result {balance: fail, worst GA/GB to D: 1.2300 and 1.2100 fF, 0.0200 fF apart against 0.0100 fF, too far}

named_test balance-off-second "D to GB 0.02 fF over D to GA fails" -body {
    balance_worst balance_off_second {{GA GB}}
} -result {balance: fail, worst GA/GB to D: 1.2100 and 1.2300 fF, 0.0200 fF apart against 0.0100 fF, too far}

named_test balance-within "couplings 0.009 fF apart pass" -body {
    lindex [balance_run balance_within {{GA GB}}] 0
} -result pass

named_test balance-floor-past "couplings 0.011 fF apart fail" -body {
    balance_worst balance_floor_past {{GA GB}}
} -result {balance: fail, worst GA/GB to D: 1.2100 and 1.2210 fF, 0.0110 fF apart against 0.0100 fF, too far}

named_test balance-percent-within "100 fF against 100.099 fF is within 0.1 percent and passes" -body {
    balance_worst balance_percent_within {{GA GB}}
} -result {balance: pass, worst GA/GB to S: 100.0000 and 100.0990 fF, 0.0990 fF apart against 0.1001 fF}

named_test balance-percent-past "100.101 fF against 100 fF is past 0.1 percent and fails" -body {
    balance_worst balance_percent_past {{GA GB}}
} -result {balance: fail, worst GA/GB to S: 100.1010 and 100.0000 fF, 0.1010 fF apart against 0.1001 fF, too far}

# worst pair
named_test balance-partners-swapped "TA to BA is compared with TB to BB, the other pair's nets swapped too" -body {
    lassign [balance_run balance_two_pairs {{TA TB} {BA BB}}] verdict lines
    lsearch -all -inline $lines "*to BA/BB:*"
} -result {{balance: TA/TB to BA/BB: 88.0000 and 88.0000 fF, 0.0000 fF apart against 0.0880 fF}}

named_test balance-worst-first "the worst pair is printed when it comes last" -body {
    balance_worst balance_two_pairs {{TA TB} {BA BB}}
} -result {balance: fail, worst BA/BB to ground: 30.5000 and 30.7000 fF, 0.2000 fF apart against 0.0307 fF, too far}

named_test balance-worst-second "the worst pair is printed when it comes first" -body {
    balance_worst balance_two_pairs {{BA BB} {TA TB}}
} -result {balance: fail, worst BA/BB to ground: 30.5000 and 30.7000 fF, 0.2000 fF apart against 0.0307 fF, too far}

# inputs that fail
foreach {test name pairs message} {
    missing-net  balance_missing_net  {{GA GB}}     "partner net GB is not in the netlist"
    absent       balance_absent       {{GA GB}}     "no extracted netlist tests/cases/balance_absent.spice"
    garbled      balance_garbled      {{GA GB}}     "tests/cases/balance_garbled.spice:6: 'Cw1 D GB 1.2.1f': '1.2.1f' is not a number"
    cut          balance_cut          {{GA GB}}     "tests/cases/balance_cut.spice ends without .ends"
    ports-joined balance_ports_joined {{GA GB}}     "tests/cases/balance_ports_joined.spice: wiring resistors join the ports D and GA"
    no-pairs     balance_clean        {}            "no partner pairs given"
    single-net   balance_clean        {{GA GB} GA}  "partner pair 'GA' is not two different nets"
    ground-pair  balance_clean        {{GA VSS}}    "partner net VSS is ground"
} {
    named_test balance-fails-$test "balance fails with '$message'" -body {
        balance_run $name $pairs
    } -result [list fail [list "balance: fail, $message"]]
}

# runner
proc balance_project {dir cell partners} {
    file delete -force $dir
    file mkdir $dir/params $dir/build/checks $dir/build/extracted
    foreach folder {cells checks lib} { file copy $folder $dir/$folder }
    set text [files::read params/$cell.tcl]
    regsub -all -line {^partners\s.*$} $text "" text
    if {$partners ne ""} { append text "partners [list $partners]\n" }
    files::write $dir/params/$cell.tcl $text
    file copy build/checks/$cell.flat $dir/build/checks/
    if {[file exists build/extracted/$cell.spice]} {
        file copy build/extracted/$cell.spice $dir/build/extracted/
    }
}

named_test balance-run-pass "the runner checks the MIM pair's extraction with its partners, and it passes" -body {
    set dir $::scratch/balance_pass
    balance_project $dir cuapair_mim_pair2p {TA TB BA BB}
    set status [catch {exec tclsh $dir/checks/run.tcl cuapair_mim_pair2p 2>@1} output]
    list $status [regexp -line {^cuapair_mim_pair2p balance: pass, worst } $output]
} -result {0 1}

named_test balance-run-no-partners "the runner fails a matched cell whose dict has no partners" -body {
    set dir $::scratch/balance_no_partners
    balance_project $dir cuapair_swpair_w8 {}
    set status [catch {exec tclsh $dir/checks/run.tcl cuapair_swpair_w8 2>@1} output]
    list $status [string match "*cuapair_swpair_w8 balance: fail, params/cuapair_swpair_w8.tcl gives no partners (*" $output]
} -result {1 1}

named_test balance-run-none "the runner fails a matched cell whose partners are none" -body {
    set dir $::scratch/balance_none
    balance_project $dir cuapair_swpair_w8 none
    set status [catch {exec tclsh $dir/checks/run.tcl cuapair_swpair_w8 2>@1} output]
    list $status [string match "*cuapair_swpair_w8 balance: fail, params/cuapair_swpair_w8.tcl gives no partners (*" $output]
} -result {1 1}

named_test balance-run-pairs "the runner takes partners as a list of pairs too" -body {
    set dir $::scratch/balance_pairs
    balance_project $dir cuapair_mim_pair2p {{TA TB} {BA BB}}
    set status [catch {exec tclsh $dir/checks/run.tcl cuapair_mim_pair2p 2>@1} output]
    list $status [regexp -line {^cuapair_mim_pair2p balance: pass, worst TA/TB to BA/BB: } $output]
} -result {0 1}

named_test balance-run-no-netlist "the runner fails a matched cell with no extracted netlist" -body {
    set dir $::scratch/balance_no_netlist
    balance_project $dir cuapair_mim_pair2p {TA TB BA BB}
    file delete $dir/build/extracted/cuapair_mim_pair2p.spice
    set status [catch {exec tclsh $dir/checks/run.tcl cuapair_mim_pair2p 2>@1} output]
    list $status [string match "*cuapair_mim_pair2p balance: fail, no extracted netlist */build/extracted/cuapair_mim_pair2p.spice*" $output]
} -result {1 1}

named_test balance-run-unmatched "rings and a single-cap array get no balance check" -body {
    set dir $::scratch/balance_unmatched
    balance_project $dir cuapair_ring_p10x10 {}
    balance_project $dir.hold cuapair_mim_hold5p {}
    file copy $dir.hold/params/cuapair_mim_hold5p.tcl $dir/params/
    file copy $dir.hold/build/checks/cuapair_mim_hold5p.flat $dir/build/checks/
    set status [catch {exec tclsh $dir/checks/run.tcl cuapair_ring_p10x10 cuapair_mim_hold5p 2>@1} output]
    list $status [string match *balance* $output] [exec tclsh $dir/checks/run.tcl --matched cuapair_ring_p10x10 cuapair_mim_hold5p]
} -result {0 0 {}}
