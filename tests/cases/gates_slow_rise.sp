* gate record of pulses whose 400 ps rise is slower than their 200 ps fall

Va gate_a 0 pulse(0 1.2 0.5n 400p 200p 0.7n 5n)
Vb gate_b 0 pulse(0 1.2 3n 400p 200p 0.7n 5n)
.control
set num_threads = 1
tran 48.828125p 399.951171875n 200n 10p
linearize
set wr_singlescale
set wr_vecnames
wrdata gates_slow_rise.txt gate_a gate_b
.endc
.end
