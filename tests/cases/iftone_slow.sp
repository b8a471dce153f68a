* the iftone record with every time multiplied by 1000

Vif if 0 dc 0 sin(0 10m 10k)
Rif if 0 1k
Vga ga 0 pulse(0.2 1.3 0 50n 50n 1.2u 5u)
Rga ga 0 1k

.control
tran 48.828125n 399.951171875u 200u
linearize v(if) v(ga)
set wr_vecnames
wrdata iftone_slow.txt v(if) v(ga)
.endc
.end
