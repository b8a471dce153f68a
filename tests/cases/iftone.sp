* a 10 mV tone at 10 MHz on if and a pulse from 0.2 to 1.3 V on ga, recorded as the core deck records

.include ../../benches/lib/record.sp

Vif if 0 dc 0 sin(0 10m 10meg)
Rif if 0 1k
Vga ga 0 pulse(0.2 1.3 0 50p 50p 1.2n 5n)
Rga ga 0 1k

.control
tran $record_step $record_stop $record_start
linearize v(if) v(ga)
set wr_vecnames
wrdata iftone.txt v(if) v(ga)
.endc
.end
