* stand-in for cuapair_shm2x in the idler tests

* Nothing loads LOP, LON or RF, so each is its source's open-circuit voltage, and the RF draws no
* current, whatever terminates the port. As in losweep_standin.spice, but with a tanh 30 mV wide, gate A is at 1.2 V where
* D = V(LOP) - V(LON) > th and gate B where -D > th. Gate B reaches its net through 1 kohm, so
* that the testbench's hold takes it to VSS. The IF carries k_2x V(RF) (V(GA) + V(GB)) times a
* gain that steps from 1 to if_gain at 499.98 ns, halfway through the record. The test's deck
* gives th, k_2x, step (a step of gate A's level at the same time) and if_gain.
.subckt cuapair_shm2x RF LOP LON IF VDD VSS

Bga ga VSS V = 0.6 * (1 + tanh((V(LOP) - V(LON) - {th}) / 0.03)) + V(a_step)
Bgb gb_drive VSS V = 0.6 * (1 + tanh((V(LON) - V(LOP) - {th}) / 0.03))
Rgb gb_drive gb 1k
Vstep a_step VSS pwl(0 0 499.97n 0 499.99n {step})
Vgain gain VSS pwl(0 1 499.97n 1 499.99n {if_gain})
Bif IF VSS V = {k_2x} * V(RF) * (V(ga) + V(gb)) * V(gain)
Rload VDD VSS 1k
.ends cuapair_shm2x
