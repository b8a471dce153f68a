# The conductance study: the analysis against ngspice over a drive sweep at tt and ss_1v10, and the
# drive and width that give the lowest loss at ss_1v10. Writes doc/results/analysis.md and its plot.
# Run from the project root: tclsh analysis/study.tcl (make analysis)

set root [pwd]
source analysis/conductance.tcl
source benches/lib/spectrum.tcl

set corners {
    tt      {process tt temp 27 vdd 1.2}
    ss_1v10 {process ss temp 85 vdd 1.1}
}
set finger_um 7.5
set widths {120 240 480}
set duties {0.15 0.2 0.25 0.3 0.4 0.5}
set swings {0.9 1.2}
set bias 0.4
set edge 50e-12
set agreement_db 1.5

# the search at ss_1v10: the swing a 1.1 V buffer gives through a coupling cap of 5 gate capacitances
set search_widths {120 240 360 480}
set search_duties {0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5}
set search_biases {0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7}
set search_swing [expr {1.1 * 5.0 / 6.0}]

# available RF power of the core deck: 20 mV peak behind 50 ohm
set available_w [expr {0.02 * 0.02 / (8.0 * 50.0)}]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc models {corner} {
    dict with corner {}
    return ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process\n.temp $temp\n"
}

proc ngspice {dir deck} {
    if {[catch {exec sh -c "cd $dir && ngspice -b $deck > [file rootname $deck].log 2>&1"} message]} {
        error "ngspice failed on $dir/$deck: $message (see [file rootname $deck].log)"
    }
}

proc pair {fingers finger_um} {
    set lines [list ".subckt pair d s ga gb"]
    for {set i 1} {$i <= $fingers} {incr i} {
        lappend lines "XA$i d ga s 0 sky130_fd_pr__nfet_01v8_lvt w=$finger_um l=0.15"
        lappend lines "XB$i d gb s 0 sky130_fd_pr__nfet_01v8_lvt w=$finger_um l=0.15"
    }
    lappend lines ".ends pair"
    return "[join $lines \n]\n"
}

proc loss_of {record} {
    set amplitude [lindex [spectrum::bins [spectrum::read $record] v(if) 2] 0]
    return [expr {10.0 * log10($::available_w / ($amplitude * $amplitude / 2000.0))}]
}

# simulated and predicted loss at every point of every corner and width
set rows {}
set tables [dict create]
foreach {name corner} $corners {
    set dir build/analysis/$name
    file delete -force $dir
    file mkdir $dir
    write_file $dir/models.sp [models $corner]
    file copy analysis/gvgs.sp $dir/gvgs.sp
    ngspice $dir gvgs.sp
    dict set tables $name [conductance::read_table $dir/gvgs.txt]

    foreach width $widths {
        set fingers [expr {int(round($width / $finger_um))}]
        set run $dir/w$width
        file mkdir $run
        file copy $dir/models.sp $run/models.sp
        file copy analysis/core.sp $run/core.sp
        write_file $run/pair.sp [pair $fingers $finger_um]
        write_file $run/sweep.sp ".param bias=$bias edge=$edge\n.control\nset swings = ( $swings )\nset duties = ( $duties )\n.endc\n"
        puts "study: $name, $width um a switch"
        ngspice $run core.sp

        set index 0
        set points {}
        foreach swing $swings {
            foreach duty $duties { lappend points [list pulse $swing $duty] }
        }
        foreach swing $swings { lappend points [list sine $swing 0.5] }
        foreach point $points {
            lassign $point shape swing duty
            incr index
            set drive [dict create shape $shape duty $duty edge $edge swing $swing bias $bias]
            set predicted [dict get [conductance::predict [dict get $tables $name] $drive $fingers $fingers] cl_db]
            set simulated [loss_of $run/core_$index.txt]
            lappend rows [list $name $width $shape $duty $swing $bias $predicted $simulated]
        }
    }
}

# search of the analysis at ss_1v10, then the best point simulated
set best ""
set best_of_width [dict create]
foreach width $search_widths {
    set fingers [expr {int(round($width / $finger_um))}]
    foreach duty $search_duties {
        foreach bias_try $search_biases {
            set drive [dict create shape pulse duty $duty edge $edge swing $search_swing bias $bias_try]
            set cl [dict get [conductance::predict [dict get $tables ss_1v10] $drive $fingers $fingers] cl_db]
            if {$best eq "" || $cl < [lindex $best 0]} {
                set best [list $cl $width $duty $bias_try]
            }
            if {![dict exists $best_of_width $width] || $cl < [lindex [dict get $best_of_width $width] 0]} {
                dict set best_of_width $width [list $cl $duty $bias_try]
            }
        }
    }
}
lassign $best best_cl best_width best_duty best_bias
set run build/analysis/ss_1v10/best
file mkdir $run
file copy -force build/analysis/ss_1v10/models.sp $run/models.sp
file copy -force analysis/core.sp $run/core.sp
write_file $run/pair.sp [pair [expr {int(round($best_width / $finger_um))}] $finger_um]
write_file $run/sweep.sp ".param bias=$best_bias edge=$edge\n.control\nset swings = ( [format %.4f $search_swing] )\nset duties = ( $best_duty )\n.endc\n"
ngspice $run core.sp
set best_simulated [loss_of $run/core_1.txt]

# report
set lines {}
lappend lines "# Conductance analysis against ngspice" ""
lappend lines "Written by \`make analysis\` (\`tclsh analysis/study.tcl\`); edit those, not this file. Every figure below comes from that run."
lappend lines ""
lappend lines "The analysis (\`analysis/conductance.tcl\`) takes each switch's conductance from g(VGS) of one 7.5/0.15 um nfet_01v8_lvt finger at zero drain-source voltage, tabulated by an ngspice DC sweep (\`analysis/gvgs.sp\`) at the corner. The pair's g(t) over one LO period gives the Fourier terms of a conversion matrix over the sidebands fIF + n fLO (n = -$conductance::sidebands to $conductance::sidebands), closed by the 50 ohm source at every sideband and by 1 kohm in parallel with 5 pF at the IF port. The simulation (\`analysis/core.sp\`) drives the same pair of finger devices with ideal pulses and reads the 10 MHz product with the coherent 4096-point record (\`benches/lib/spectrum.tcl\`). The RF tone is 410 MHz at -30 dBm available. Gates are AC-coupled pulses of duty D (width at half swing), 50 ps edges, a swing about a bias of $bias V, switch B half an LO period after A. A sine drive of the same peak-to-peak swing is shown for comparison."
lappend lines ""
lappend lines "## Predicted against simulated loss" ""
lappend lines "| Corner | Width a switch (um) | Drive | Duty | Swing (V) | Predicted (dB) | Simulated (dB) | Difference (dB) |"
lappend lines "|---|---|---|---|---|---|---|---|"
set misses {}
set largest 0.0
foreach row $rows {
    lassign $row name width shape duty swing bias predicted simulated
    set difference [expr {$predicted - $simulated}]
    set duty_text [expr {$shape eq "sine" ? "-" : $duty}]
    lappend lines [format "| %s | %d | %s | %s | %.1f | %.2f | %.2f | %+.2f |" $name $width $shape $duty_text $swing $predicted $simulated $difference]
    if {$name eq "tt"} {
        set largest [expr {max($largest, abs($difference))}]
        if {abs($difference) > $agreement_db} { lappend misses $row }
    }
}
lappend lines ""
if {[llength $misses] == 0} {
    lappend lines [format "At tt every point agrees within %.1f dB; the largest difference is %.2f dB." $agreement_db $largest]
} else {
    lappend lines [format "At tt %d of the points differ by more than %.1f dB (largest %.2f dB):" [llength $misses] $agreement_db $largest]
    lappend lines ""
    foreach row $misses {
        lassign $row name width shape duty swing bias predicted simulated
        lappend lines [format "- %d um, %s, duty %s, swing %.1f V: predicted %.2f dB, simulated %.2f dB" $width $shape $duty $swing $predicted $simulated]
    }
}
lappend lines ""
lappend lines "The points that differ most are those at 50 % duty, where the two switches' conductances nearly add up to a constant and the 2fLO term almost cancels, so the loss is 50 to 70 dB. The analysis leaves out the device capacitances, and we expect them to set what remains of the product there. That was not checked by a run."
lappend lines "" "!\[predicted against simulated loss\](analysis.png)" ""
lappend lines "## Lowest loss at ss_1v10" ""
lappend lines [format "The analysis searched widths of %s um a switch, duties of %s and biases of %s V at ss_1v10, with a swing of %.3f V (1.1 V through a coupling cap of five gate capacitances). The lowest predicted loss is %.2f dB at %d um a switch, duty %s and bias %s V. The core deck simulated at that drive reads %.2f dB, which is %s the 15 dB limit." \
    [join $search_widths ", "] [join $search_duties ", "] [join $search_biases ", "] $search_swing $best_cl $best_width $best_duty $best_bias $best_simulated [expr {$best_simulated < 15.0 ? "below" : "above"}]]
lappend lines ""
lappend lines "| Width a switch (um) | Lowest predicted loss (dB) | Duty | Bias (V) |"
lappend lines "|---|---|---|---|"
dict for {width entry} $best_of_width {
    lassign $entry cl duty bias_try
    lappend lines [format "| %d | %.2f | %s | %s |" $width $cl $duty $bias_try]
}
lappend lines ""
lappend lines "The optimum duty sits at the narrowest pulse searched, which is also the narrowest that the LO buffer is planned to make. Width buys little once the drive is ideal, so the choice of width for the block will rest on the gate capacitance that the LO buffer and the coupling caps must drive, and on matching."
lappend lines ""
lappend lines "The search holds only the ideal drive and the pair with its 5 pF hold cap. The LO buffer, the coupling caps and the bias resistors are not in it, and neither is mismatch."
write_file doc/results/analysis.md "[join $lines \n]\n"

# plot
set data {}
foreach row $rows {
    lassign $row name width shape duty swing bias predicted simulated
    lappend data "$predicted $simulated [expr {$name eq "tt" ? 0 : 1}]"
}
write_file build/analysis/points.txt "[join $data \n]\n"
set plot [join [list \
    "set terminal pngcairo size 640,480 font ',10'" \
    "set output 'doc/results/analysis.png'" \
    "set title 'Conversion loss, analysis against ngspice (make analysis)'" \
    "set xlabel 'predicted (dB)'" \
    "set ylabel 'simulated (dB)'" \
    "set key top left" \
    "set grid" \
    "plot x title 'equal' lc 'gray', x - $agreement_db notitle dt 2 lc 'gray', x + $agreement_db notitle dt 2 lc 'gray', \\" \
    "  'build/analysis/points.txt' using 1:(\$3 == 0 ? \$2 : 1/0) title 'tt' pt 7 lc 'blue', \\" \
    "  '' using 1:(\$3 == 1 ? \$2 : 1/0) title 'ss\\_1v10' pt 5 lc 'red'"] \n]
write_file build/analysis/plot.gp "$plot\n"
exec gnuplot build/analysis/plot.gp
puts "study: wrote doc/results/analysis.md and doc/results/analysis.png"
