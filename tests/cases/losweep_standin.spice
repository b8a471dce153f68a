* stand-in for cuapair_shm2x in the LO sweep tests

* Nothing loads LOP, LON or RF, so each is its source's open-circuit voltage, and with an
* amplitude a at each LO source D = V(LOP) - V(LON) = 2a sin(2 pi 200M t). Gate A is at 1.2 V
* where D > th and gate B where -D > th, each through a tanh 10 mV wide, so each has a duty of
* 1/2 - asin(th / 2a) / pi at half its swing and no pulse when 2a < th. The IF carries
* k_2x V(RF) (V(GA) + V(GB)), whose 10 MHz product is the 410 MHz tone against the 400 MHz term
* of the gates, and k_1x V(RF) D, which gives the 15 MHz product. The test's deck gives th, k_2x,
* k_1x and step, a step of gate A's level at the middle of the record.
.subckt cuapair_shm2x RF LOP LON IF VDD VSS

Bga ga VSS V = 0.6 * (1 + tanh((V(LOP) - V(LON) - {th}) / 0.01)) + V(a_step)
Bgb gb VSS V = 0.6 * (1 + tanh((V(LON) - V(LOP) - {th}) / 0.01))
Vstep a_step VSS pwl(0 0 299.97n 0 299.99n {step})
Bif IF VSS V = {k_2x} * V(RF) * (V(ga) + V(gb)) + {k_1x} * V(RF) * (V(LOP) - V(LON))
Rload VDD VSS 1k
.ends cuapair_shm2x
