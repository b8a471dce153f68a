* stand-in MIM arrays of ideal capacitors, one pair with A the smaller and one with B, and one
* single cap; each plate has its own capacitance to VSS, and the plates of a pair couple a little
.subckt cuapair_mim_lo TA TB BA BB VSS
CA TA BA 2p
CB TB BB 2.02p
CBA BA VSS 0.1p
CBB BB VSS 0.12p
CTA TA VSS 0.01p
CTB TB VSS 0.02p
CX TA TB 0.05p
.ends

.subckt cuapair_mim_hi TA TB BA BB VSS
CA TA BA 2.02p
CB TB BB 2p
CBA BA VSS 0.12p
CBB BB VSS 0.1p
CTA TA VSS 0.02p
CTB TB VSS 0.01p
.ends

.subckt cuapair_mim_one TA BA VSS
CA TA BA 5p
CBA BA VSS 0.25p
CTA TA VSS 0.03p
.ends
