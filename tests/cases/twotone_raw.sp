* the same two tones without linearize, on the simulator's own time points

.include ../../benches/lib/record.sp

V10 a 0 dc 0 sin(0 10m 10meg)
V15 b a dc 0 sin(0 0.1m 15meg)
Rload b 0 1k

.control
tran $record_step $record_stop $record_start
set wr_vecnames
wrdata twotone_raw.txt v(b)
.endc
.end
