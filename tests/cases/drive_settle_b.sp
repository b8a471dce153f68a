* drive record whose gate A rises 1 mV and gate B falls 2.02 mV at the middle of the record

.include ../../benches/lib/record.sp

Va gate_a step_a pulse(0 1.8 0.5005n 300p 300p 0.705n 5n)
Vsa step_a 0 pwl(0 0 299.97n 0 299.98n 1m)
Vb gate_b step_b pulse(0 1.8 3n 300p 300p 0.7n 5n)
Vsb step_b 0 pwl(0 0 299.97n 0 299.98n -2.02m)
Vdd vdd 0 1.8
Idd vdd 0 dc 7.25m
.control
set num_threads = 1
tran $record_step $record_stop $record_start
linearize
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata drive_settle_b.txt gate_a gate_b supply
.endc
.end
