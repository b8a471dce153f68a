# The conductance analysis and the coherent spectrum measurement

source analysis/conductance.tcl
source benches/lib/spectrum.tcl

proc predict_case {table drive size_a size_b} {
    return [conductance::predict [conductance::read_table tests/cases/$table.txt] $drive $size_a $size_b]
}

named_test analysis-constant "a pair whose total conductance never changes gives no conversion" -body {
    # g = 0.01 (v + 1) is linear, so anti-phase sines keep gA + gB at 2 g(bias) at every instant
    set figures [predict_case gvgs_linear {shape sine duty 0.5 edge 0 swing 1.0 bias 0.5} 1 1]
    list [dict get $figures cl_db] [dict get $figures ratio_1x_2x_db]
} -result {inf none}

named_test analysis-ideal-switch "an ideal switch at a 40 degree conduction angle gives the hand value" -body {
    # Each switch is on for 40 of 360 degrees, so the pair's switching function s(t) repeats at
    # 2 fLO with duty d = 80/360 = 0.2222. The source is 50 ohm at every sideband and the IF port
    # sees 1 kohm at fIF and a short elsewhere. With Ron = 1/1000 S, i(t) = s(t) (vs - vif) / (Rs + Ron),
    # so Vif = S1 Vs RL / (Rs + Ron + d RL) with |S1| = sin(pi d) / pi = sin(40 deg) / pi = 0.20461.
    # Vif / Vs = 0.20461 * 1000 / (50.001 + 222.22) = 0.75163.
    # Loss = (RL / 4 Rs) / 0.75163^2 = 5 / 0.56495 = 8.8503, or 9.470 dB.
    set conductance::sidebands 48
    set conductance::samples 4096
    set table [conductance::read_table tests/cases/gvgs_ideal.txt]
    set drive [dict create shape pulse duty [expr {40.0 / 360.0}] edge 1e-15 swing 2.0 bias 0.5]
    set cl [conductance::loss [conductance::terms $table $drive 1 1 96] 10e6 2 ideal]
    set conductance::sidebands 24
    set conductance::samples 1024
    expr {abs($cl - 9.470) < 0.1}
} -result 1

named_test analysis-mismatch-orders "switch A stronger and switch B stronger give the same 1x term" -body {
    set drive {shape pulse duty 0.25 edge 50e-12 swing 1.0 bias 0.5}
    set a [predict_case gvgs_linear $drive 1.1 1.0]
    set b [predict_case gvgs_linear $drive 1.0 1.1]
    list [expr {abs([dict get $a ratio_1x_2x_db] - [dict get $b ratio_1x_2x_db]) < 1e-6}] \
        [expr {abs([dict get $a rej1x_db] - [dict get $b rej1x_db]) < 1e-6}] \
        [expr {[dict get $a rej1x_db] < 60}]
} -result {1 1 1}

named_test analysis-matched-pair "a matched pair has no 1x term" -body {
    dict get [predict_case gvgs_linear {shape pulse duty 0.25 edge 50e-12 swing 1.0 bias 0.5} 1 1] rej1x_db
} -result inf

named_test analysis-missing-table "a missing table fails" -body {
    catch {conductance::read_table tests/cases/gvgs_absent.txt} message
    set message
} -result "no conductance table tests/cases/gvgs_absent.txt"

named_test analysis-garbled-table "a line with a third field fails" -body {
    catch {conductance::read_table tests/cases/gvgs_garbled.txt} message
    set message
} -result "tests/cases/gvgs_garbled.txt:3: unreadable line '0.5 0.002 extra'"

named_test analysis-word-table "a line with a word for a number fails" -body {
    catch {conductance::read_table tests/cases/gvgs_word.txt} message
    set message
} -result "tests/cases/gvgs_word.txt:3: unreadable line '0.5 lots'"

named_test analysis-outside-table "a gate voltage beyond the table fails rather than clamping" -body {
    catch {predict_case gvgs_linear {shape pulse duty 0.25 edge 50e-12 swing 4.0 bias 0.5} 1 1} message
    string match "VGS * V is outside the table*" $message
} -result 1

# the spectrum, on records made by ngspice as the testbenches make them
proc record {deck} {
    set dir build/tests/spectrum
    file mkdir $dir
    file copy -force tests/cases/$deck.sp $dir/$deck.sp
    set status [catch {exec sh -c "cd $dir && ngspice -b $deck.sp" 2>@1} output]
    if {$status} { error "ngspice failed on $deck.sp: $output" }
    return [spectrum::read $dir/$deck.txt]
}

named_test spectrum-two-tones "10 mV at 10 MHz and 0.1 mV at 15 MHz read 40.0 dB apart" -body {
    lassign [spectrum::bins [record twotone] v(b) 2 3 40] ten fifteen lo
    list [expr {abs(20.0 * log10($ten / $fifteen) - 40.0) < 0.05}] [expr {$lo < 1e-9}]
} -result {1 1}

named_test spectrum-amplitude "the bin reads the tone's peak amplitude" -body {
    # a sine of 10 mV peak must read 0.010 V, so a factor of 2 in the scale would show
    lassign [spectrum::bins [record twotone] v(b) 2] ten
    expr {abs($ten - 0.010) < 1e-5}
} -result 1

named_test spectrum-4097 "a record of 4097 points fails" -body {
    catch {spectrum::bins [record twotone_4097] v(b) 2} message
    set message
} -result "the record holds 4097 points, not 4096, so its bins are not coherent"

named_test spectrum-raw "a record that was not linearised fails" -body {
    catch {spectrum::bins [record twotone_raw] v(b) 2} message
    string match "the record*" $message
} -result 1

named_test spectrum-missing "a missing waveform file fails" -body {
    catch {spectrum::read build/tests/spectrum/absent.txt} message
    set message
} -result "no waveform file build/tests/spectrum/absent.txt"

named_test spectrum-garbled "a waveform line with a word in it fails" -body {
    catch {spectrum::read tests/cases/wave_garbled.txt} message
    set message
} -result "tests/cases/wave_garbled.txt:3: unreadable line '1.1e-7 oops'"

# 4096 points with their time axis bent just past the tolerance of 1 % of a step
proc bent_time {start jump} {
    set time {}
    for {set i 0} {$i < 4096} {incr i} {
        set t [expr {$start + $i * $spectrum::step}]
        if {$i >= 2048} { set t [expr {$t + $jump}] }
        lappend time $t
    }
    return $time
}

named_test spectrum-start-late "a record that starts 2 % of a step late fails" -body {
    catch {spectrum::check [bent_time [expr {100e-9 + 0.02 * $spectrum::step}] 0.0]} message
    string match "the record starts at *" $message
} -result 1

named_test spectrum-start-near "a record that starts 0.5 % of a step late passes" -body {
    spectrum::check [bent_time [expr {100e-9 + 0.005 * $spectrum::step}] 0.0]
} -result {}

named_test spectrum-step-bent "a record with one step 2 % long fails" -body {
    catch {spectrum::check [bent_time 100e-9 [expr {0.02 * $spectrum::step}]]} message
    string match "the record is not linearised: step * at point 2048" $message
} -result 1

named_test spectrum-no-column "asking for a column the record lacks fails" -body {
    catch {spectrum::bins [record twotone] v(if) 2} message
    string match "the record has no column 'v(if)'*" $message
} -result 1
