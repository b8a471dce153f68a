* drive record with gate A 5 ps wider than B and its centre 3 ps late, 7.25 mA from VDD

.include ../../benches/lib/record.sp

Va gate_a 0 pulse(0 1.8 0.5005n 300p 300p 0.705n 5n)
Vb gate_b 0 pulse(0 1.8 3n 300p 300p 0.7n 5n)
Vdd vdd 0 1.8
Idd vdd 0 dc 7.25m
.control
set num_threads = 1
tran $record_step $record_stop $record_start
linearize
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata drive_ideal.txt gate_a gate_b supply
.endc
.end
