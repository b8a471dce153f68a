* drive record whose B gate falls once at 250 ns and stays low, so it never rises

.include ../../benches/lib/record.sp

Va gate_a 0 pulse(0 1.8 0.5005n 300p 300p 0.705n 5n)
Vb gate_b 0 pwl(0 1.8 250n 1.8 250.3n 0)
Vdd vdd 0 1.8
Idd vdd 0 dc 7.25m
.control
set num_threads = 1
tran $record_step $record_stop $record_start
linearize
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata drive_stuck.txt gate_a gate_b supply
.endc
.end
