* drive record whose gate A pulses every 6 ns, so the record holds only 33 of its pulses

.include ../../benches/lib/record.sp

Va gate_a 0 pulse(0 1.8 0.5005n 300p 300p 0.705n 6n)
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
wrdata drive_slow.txt gate_a gate_b supply
.endc
.end
