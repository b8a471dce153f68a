# SKY130 layout numbers, in um, named by their rule in the SkyWater SKY130 design rules

namespace eval rules {
    variable grid 0.005

    # diffusion and tap
    variable difftap_1   0.15   ;# width
    variable difftap_3   0.27   ;# diffusion to diffusion
    variable difftap_10  0.18   ;# n-well enclosure of n+ tap
    variable difftap_11  0.13   ;# p+ tap to n-well

    # poly
    variable poly_2      0.21   ;# spacing
    variable poly_8      0.13   ;# poly end cap past diffusion

    # licon
    variable licon_1     0.17   ;# contact size
    variable licon_5c    0.06   ;# diffusion enclosure, one direction
    variable licon_7     0.12   ;# tap enclosure, one direction
    variable licon_8     0.05   ;# poly enclosure
    variable licon_8a    0.08   ;# poly enclosure, one direction
    variable licon_11    0.055  ;# diffusion contact to gate
    variable licon_14    0.19   ;# poly contact to diffusion

    # li
    variable li_1        0.17   ;# width
    variable li_3        0.17   ;# spacing
    variable li_5        0.08   ;# enclosure of licon, one direction
    variable li_6        0.0561 ;# area, um2

    # mcon and met1
    variable ct_4        0.03   ;# met1 enclosure of mcon
    variable met1_5      0.06   ;# met1 enclosure of mcon, one direction
    variable met1_2      0.14   ;# spacing

    # via1 and met2
    variable via_1a      0.15   ;# via size
    variable via_4a      0.055  ;# met1 enclosure of via
    variable via_5a      0.085  ;# met1 enclosure of via, one direction
    variable met2_2      0.14   ;# spacing

    # n-well
    variable nwell_1     0.84   ;# width

    # latch-up
    variable lu_2       15.0    ;# n diffusion to p+ tap
}

# Devices the generator draws, with the model bins of the kit
namespace eval rules {
    variable devices {
        nfet_01v8_lvt {type n layer nfetlvt wmin 0.42 lmin 0.15}
        nfet_01v8     {type n layer nfet    wmin 0.42 lmin 0.15}
        pfet_01v8_lvt {type p layer pfetlvt wmin 0.42 lmin 0.35}
    }
}
