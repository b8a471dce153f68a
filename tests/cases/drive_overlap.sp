* drive record with 2.6 ns pulses, so the gates overlap by 100 ps at each end of a pulse

.include ../../benches/lib/record.sp

Va gate_a 0 pulse(0 1.8 4.8n 300p 300p 2.3n 5n)
Vb gate_b 0 pulse(0 1.8 2.3n 300p 300p 2.3n 5n)
Vdd vdd 0 1.8
Idd vdd 0 dc 7.25m
.control
set num_threads = 1
tran $record_step $record_stop $record_start
linearize
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata drive_overlap.txt gate_a gate_b supply
.endc
.end
