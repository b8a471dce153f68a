* stand-in for cuapair_shm2x in the conversion tests

* With the testbench's sources, D = V(LOP) - V(LON) = 0.8944 sin(2 pi 200M t), so
*   k_2x V(RF) D^2 puts k_2x * 0.02 * 0.4 / 2 V at 10 MHz (410 MHz against the -0.4 cos term of D^2),
*   k_1x V(RF) D  puts k_1x * 0.02 * 0.8944 / 2 V at 15 MHz (215 MHz against D),
*   k_lo D        puts k_lo * 0.8944 V at 200 MHz.
* No other product of these terms falls on 10, 15 or 200 MHz. The test's deck gives k_2x, k_1x,
* k_lo and step, a step of gate A's level at the middle of the record.
.subckt cuapair_shm2x RF LOP LON IF VDD VSS

* product of the RF and LO sides
Bif IF VSS V = {k_2x} * V(RF) * ((V(LOP) - V(LON)) * (V(LOP) - V(LON)) - 0.4) + {k_1x} * V(RF) * (V(LOP) - V(LON)) + {k_lo} * (V(LOP) - V(LON))
Rload VDD VSS 1k

* gate A 5 ps wider than B and its centre 3 ps late, as in the drive measurement's own case
Va ga a_step pulse(0 1.2 0.5005n 300p 300p 0.705n 5n)
Vstep a_step VSS pwl(0 0 299.97n 0 299.99n {step})
Vb gb VSS pulse(0 1.2 3n 300p 300p 0.7n 5n)
.ends cuapair_shm2x
