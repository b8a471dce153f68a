* cuapair_shm2x conversion: 2x and 1x mixing, LO leakage and supply current from one coherent record

.include lib/record.sp

Vsupply vdd 0 {vdd}
Xdut rf lop lon if vdd 0 cuapair_shm2x

* LO, 0 dBm in anti-phase
Vlop lop_source 0 dc 0 sin(0 0.4472 {f_lo} 0 0 0)
Vlon lon_source 0 dc 0 sin(0 0.4472 {f_lo} 0 0 180)
Rlop lop_source lop 50
Rlon lon_source lon 50

* RF tones, -30 dBm available each
Vrf2x rf_tone 0 dc 0 sin(0 20m {f_rf2x} 0 0 0)
Vrf1x rf_source rf_tone dc 0 sin(0 20m {f_rf1x} 0 0 0)
Rrf rf_source rf 50

Rif if 0 1k

* Tighter than the drive testbench, because at looser tolerances the step control alone leaves a
* 15 MHz product that reads as 1x mixing. Keep it when the block changes.
.options reltol=3e-5

* record, with the sources for the available powers
.control
set num_threads = 1
save if xdut.ga xdut.gb vsupply#branch rf_source lop_source lon_source
tran $record_step $record_stop $record_start
linearize v(if) v(xdut.ga) v(xdut.gb) i(vsupply) v(rf_source) v(lop_source) v(lon_source)
let if_out = v(if)
let gate_a = v(xdut.ga)
let gate_b = v(xdut.gb)
let supply = -i(vsupply)
let rf_open = v(rf_source)
let lop_open = v(lop_source)
let lon_open = v(lon_source)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt if_out gate_a gate_b supply rf_open lop_open lon_open
.endc
.end
