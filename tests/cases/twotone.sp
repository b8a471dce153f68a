* two tones, 10 mV at 10 MHz and 0.1 mV at 15 MHz, recorded as the testbenches record

.include ../../benches/lib/record.sp

V10 a 0 dc 0 sin(0 10m 10meg)
V15 b a dc 0 sin(0 0.1m 15meg)
Rload b 0 1k

.control
tran $record_step $record_stop $record_start
linearize v(b)
set wr_vecnames
wrdata twotone.txt v(b)
.endc
.end
