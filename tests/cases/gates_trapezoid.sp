* gate record of pulses of duty 0.2 about a mean of 0.5 V, 1 V swing, 100 ps edges, B half a period after A

.include ../../benches/lib/record.sp

Va gate_a 0 pulse(0.3 1.3 0 100p 100p 0.9n 5n)
Vb gate_b 0 pulse(0.3 1.3 2.5n 100p 100p 0.9n 5n)
.control
set num_threads = 1
tran $record_step $record_stop $record_start 10p
linearize
set wr_singlescale
set wr_vecnames
wrdata gates_trapezoid.txt gate_a gate_b
.endc
.end
