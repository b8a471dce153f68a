# SKY130 rules in um, named after the design rules

namespace eval rules {
    variable tech sky130A   ;# Magic tech, and the kit's folder under PDK_ROOT
    variable grid 0.005     ;# manufacturing grid

    # poly
    variable poly_2      0.21   ;# spacing
    variable poly_8      0.13   ;# poly end cap past diffusion

    # licon
    variable licon_1     0.17   ;# contact size
    variable licon_5c    0.06   ;# diffusion enclosure, one direction
    variable licon_8     0.05   ;# poly enclosure
    variable licon_8a    0.08   ;# poly enclosure, one direction
    variable licon_11    0.055  ;# diffusion contact to gate
    variable licon_14    0.19   ;# poly contact to diffusion

    # li
    variable li_3        0.17   ;# spacing
    variable li_5        0.08   ;# enclosure of licon, one direction

    # mcon and met1
    variable met1_5      0.06   ;# met1 enclosure of mcon, one direction

    # via1
    variable via_1a      0.15   ;# via size
    variable via_4a      0.055  ;# met1 enclosure of via

    # via2
    variable via2_1a     0.2    ;# via size
    variable via2_4      0.04   ;# met2 enclosure of via2
    variable via2_4a     0.085  ;# met2 enclosure, one direction
    variable met3_4      0.065  ;# met3 enclosure of via2

    # via3
    variable via3_1      0.2    ;# via size
    variable via3_4      0.06   ;# met3 enclosure of via3
    variable via3_5      0.09   ;# met3 enclosure, one direction
    variable met4_3      0.065  ;# met4 enclosure of via3

    # met3 and met4
    variable met3_2      0.3    ;# spacing
    variable met4_2      0.3    ;# spacing

    # capm, the MIM top plate on met3
    variable capm_1      1.0    ;# width
    variable capm_2b     1.2    ;# bottom plate to bottom plate, and to any other met3
    variable capm_3      0.14   ;# met3 enclosure of capm
    variable capm_4      0.14   ;# capm enclosure of via3
    variable capm_5      0.14   ;# capm to via3
    variable capm_8      0.14   ;# capm to via2
}

# Drawn devices and their model bins
namespace eval rules {
    variable devices {
        nfet_01v8_lvt {type n layer nfetlvt wmin 0.42 lmin 0.15}
        nfet_01v8     {type n layer nfet    wmin 0.42 lmin 0.15}
        pfet_01v8_lvt {type p layer pfetlvt wmin 0.42 lmin 0.35}
    }
}

# Magic falls back to its 'minimum' tech when -rcfile names a missing or broken file, and
# would then save layouts without a single shape. Stop before anything is written.
proc rules::check_tech {} {
    set loaded [magic::tech name]
    if {$loaded eq $rules::tech} return
    set magicrc [file join $rules::tech libs.tech magic $rules::tech.magicrc]
    if {![info exists ::env(PDK_ROOT)]} {
        error "Magic runs tech '$loaded', not $rules::tech, and PDK_ROOT is not set"
    }
    if {![file exists [file join $::env(PDK_ROOT) $magicrc]]} {
        error "Magic runs tech '$loaded', not $rules::tech, because PDK_ROOT ($::env(PDK_ROOT)) holds no $magicrc"
    }
    error "Magic runs tech '$loaded', not $rules::tech, from PDK_ROOT ($::env(PDK_ROOT)), whose $magicrc did not load it"
}
