* stand-in for cuapair_shm2x in the compression tests

* The RF node carries no load, so V(RF) is the source's open-circuit tone, A cos(w t). The cubic
* f(x) = x - x^3 / (3 vc^2) turns it into A (1 - A^2 / (4 vc^2)) cos(w t) plus a tone at 3w. With
* D = V(LOP) - V(LON), k_2x f(V(RF)) (D^2 - 0.4) puts k_2x * 0.4 / 2 * A (1 - A^2 / (4 vc^2)) at
* 10 MHz, and the 1230 MHz tone gives nothing there. The loss rises by 1 dB where
* 1 - A^2 / (4 vc^2) = 10^(-1/20). The test's deck gives k_2x, vc and step, a step of gate A's
* level at the middle of the record.
.subckt cuapair_shm2x RF LOP LON IF VDD VSS

Bif IF VSS V = {k_2x} * (V(RF) - V(RF) * V(RF) * V(RF) / (3 * {vc} * {vc})) * ((V(LOP) - V(LON)) * (V(LOP) - V(LON)) - 0.4)
Rload VDD VSS 1k

* gates as in the conversion tests' stand-in
Va ga a_step pulse(0 1.2 0.5005n 300p 300p 0.705n 5n)
Vstep a_step VSS pwl(0 0 299.97n 0 299.99n {step})
Vb gb VSS pulse(0 1.2 3n 300p 300p 0.7n 5n)
.ends cuapair_shm2x
