* the same two tones recorded to 300 ns, one point too many

.include ../../benches/lib/record.sp

V10 a 0 dc 0 sin(0 10m 10meg)
V15 b a dc 0 sin(0 0.1m 15meg)
Rload b 0 1k

.control
tran $record_step 400n $record_start
linearize v(b)
set wr_vecnames
wrdata twotone_4097.txt v(b)
.endc
.end
