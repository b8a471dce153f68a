* conductance of one nfet_01v8_lvt finger (7.5/0.15 um) against VGS at zero drain-source voltage

.include models.sp

Xfinger d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15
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
