* cuapair_shm2x LO drive: switch-gate pulses, RF at 50 ohm to ground, IF into 1 kohm

.include lib/record.sp

Vsupply vdd 0 {vdd}
Xdut rf lop lon if vdd 0 cuapair_shm2x

* LO, 0 dBm in anti-phase
Vlop lop_source 0 dc 0 sin(0 0.4472 {f_lo} 0 0 0)
Vlon lon_source 0 dc 0 sin(0 0.4472 {f_lo} 0 0 180)
Rlop lop_source lop 50
Rlon lon_source lon 50

Rrf rf 0 50
Rif if 0 1k

* Tighter than the default, because its step control alone leaves timing errors between the two
* gates that are large against the skew row.
.options reltol=1e-4

.control
set num_threads = 1
save xdut.ga xdut.gb vsupply#branch
tran $record_step $record_stop $record_start
linearize v(xdut.ga) v(xdut.gb) i(vsupply)
let gate_a = v(xdut.ga)
let gate_b = v(xdut.gb)
let supply = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata drive.txt gate_a gate_b supply
.endc
.end
