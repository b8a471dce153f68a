# GDS of one cell for the pictures: CUAPAIR_CELL=NAME magic ... doc/gds.tcl
magic::path search build/mag
magic::load $::env(CUAPAIR_CELL)
file mkdir build/gds
magic::gds write build/gds/$::env(CUAPAIR_CELL).gds
quit -noprompt
