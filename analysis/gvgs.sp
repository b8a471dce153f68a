* conductance of one switch finger against VGS at zero drain-source voltage

.include models.sp
.include finger.sp

Vd d 0 1m
Vg g 0 0

.control
set num_threads = 1
dc Vg -0.5 3.0 0.01
let g = -i(vd) / 1m
set wr_vecnames
set wr_singlescale
wrdata gvgs.txt g
.endc
.end
