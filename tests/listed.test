# The listed check

source checks/listed.tcl

proc listed_case {dicts {config {}} {blocks {}}} {
    set configs {}
    foreach name $config { lappend configs tests/cases/$name.toml }
    if {[catch {listed::check $dicts $configs $blocks} result]} {
        return "error: $result"
    }
    return $result
}

named_test listed-clean "three dicts, each listed once, give no problem" -body {
    listed_case {cuapair_c cuapair_b cuapair_a} listed_clean
} -result {}

named_test listed-cells "the cells of the library table and the name of each cell table are read, and nothing else" -body {
    listed::cells tests/cases/listed_clean.toml
} -result {cuapair_a cuapair_b cuapair_c}

named_test listed-multiline "a cells list over several lines is read whole" -body {
    listed::cells tests/cases/listed_multiline.toml
} -result {cuapair_a cuapair_b}

named_test listed-unlisted-dict "a dict in no configuration is named" -body {
    listed_case {cuapair_a cuapair_b cuapair_c cuapair_d} listed_clean
} -match glob -result {{cuapair_d: params/cuapair_d.tcl is in no configuration *}}

named_test listed-no-dict "a listed cell with no dict is named" -body {
    listed_case {cuapair_a cuapair_c} listed_clean
} -result {{cuapair_b: listed in tests/cases/listed_clean.toml but has no params/cuapair_b.tcl and no block schematic}}

named_test listed-block "a listed cell with a block schematic and no dict gives no problem" -body {
    listed_case {cuapair_a cuapair_c} listed_clean {b}
} -result {}

named_test listed-unlisted-block "a block in no configuration is named" -body {
    listed_case {cuapair_a cuapair_b cuapair_c} listed_clean {b mixer}
} -match glob -result {{cuapair_mixer: blocks/mixer/mixer.spice is in no configuration *}}

named_test listed-block-prefix "a block is matched by its whole name after the prefix, not by part of it" -body {
    listed_case {cuapair_a cuapair_c} listed_clean {bb}
} -match glob -result {{cuapair_bb: blocks/bb/bb.spice is in no configuration *} {cuapair_b: listed in * but has no params/cuapair_b.tcl and no block schematic}}

named_test listed-both "a missing dict and an unlisted one are both named, in either configuration order" -body {
    list [listed_case {cuapair_a cuapair_b cuapair_c cuapair_e} {listed_multiline listed_clean}] \
        [listed_case {cuapair_a cuapair_b cuapair_c cuapair_e} {listed_clean listed_multiline}]
} -match glob -result {{{cuapair_e: *}} {{cuapair_e: *}}}

named_test listed-garbled "an unquoted name in the cells list fails with the configuration reader's message" -body {
    listed_case {cuapair_a} listed_garbled
} -result {error: tests/cases/listed_garbled.toml:3: no value at 'cuapair_b]'}

named_test listed-unclosed "a cells list that is never closed fails with the configuration reader's message" -body {
    listed_case {cuapair_a} listed_unclosed
} -result {error: tests/cases/listed_unclosed.toml:3: a value is never closed}

named_test listed-nameless "a cell table without a name fails" -body {
    listed_case {cuapair_a} listed_nameless
} -result {error: tests/cases/listed_nameless.toml: a [[cell]] has no name}

named_test listed-not-a-name "a cells list item that is no cell name fails" -body {
    listed_case {cuapair_a} listed_spaced
} -result {error: tests/cases/listed_spaced.toml: 'cuapair a' is not a cell name}

named_test listed-none "a configuration that lists no cell fails" -body {
    listed_case {cuapair_a} listed_none
} -result {error: tests/cases/listed_none.toml lists no cell}

named_test listed-missing "a missing configuration fails" -body {
    listed_case {cuapair_a} listed_absent
} -result {error: no configuration tests/cases/listed_absent.toml}

named_test listed-no-configuration "no configuration at all fails" -body {
    listed_case {cuapair_a}
} -result {error: no sign-off configuration is given}

# the command on a scratch copy
proc listed_project {name} {
    set dir [file normalize $::scratch/$name]
    file delete -force $dir
    file mkdir $dir/params $dir/signoff
    foreach folder {checks blocks lib} { file copy $folder $dir/$folder }
    foreach path [glob params/*.tcl signoff/*.toml] { file copy $path $dir/$path }
    return $dir
}

named_test listed-command "the command fails and names a dict that no configuration lists" -body {
    set dir [listed_project listed]
    close [open $dir/params/cuapair_ring_p12x12.tcl w]
    set status [catch {exec sh -c "cd $dir && tclsh checks/listed.tcl signoff/primitives.toml" 2>@1} output]
    list $status [string match "*cuapair_ring_p12x12: params/cuapair_ring_p12x12.tcl is in no configuration*" $output]
} -result {1 1}

named_test listed-elsewhere "the command started in an empty folder reads the root's dicts, blocks and configurations, and writes nothing there" -body {
    set dir [listed_project listed_elsewhere]
    set here $::scratch/listed_elsewhere.cwd
    file delete -force $here
    file mkdir $here
    set configs [lsearch -all -inline -not [glob -directory $dir -tails signoff/*.toml] *.limits.toml]
    set status [catch {exec sh -c "cd $here && tclsh $dir/checks/listed.tcl $configs" 2>@1} output]
    list $status [string match "listed: pass, [llength [glob params/*.tcl]] primitive cells and *" $output] \
        [lsort [glob -nocomplain -directory $here -tails * .*]]
} -result {0 1 {. ..}}
