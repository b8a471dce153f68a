* cuapair_shm2x LO drive sweep: the conversion testbench with the LO's available power stepped

.include lib/record.sp

* open-circuit amplitude of each LO source, set by each step
.param lo_open=0.4472

Vsupply vdd 0 {vdd}
Xdut rf lop lon if vdd 0 cuapair_shm2x

* LO in anti-phase, the available power of both sources together being the step's
Vlop lop_source 0 dc 0 sin(0 {lo_open} {f_lo} 0 0 0)
Vlon lon_source 0 dc 0 sin(0 {lo_open} {f_lo} 0 0 180)
Rlop lop_source lop 50
Rlon lon_source lon 50

* RF tones, -30 dBm available each, as in the conversion testbench
Vrf2x rf_tone 0 dc 0 sin(0 20m {f_rf2x} 0 0 0)
Vrf1x rf_source rf_tone dc 0 sin(0 20m {f_rf1x} 0 0 0)
Rrf rf_source rf 50

Rif if 0 1k

* as in the conversion testbench, whose loss the step at 0 dBm repeats
.options reltol=3e-5

* Steps of available LO power in dBm, both sources together, 1 dB apart. Each source gives half
* of it, so its open-circuit amplitude is sqrt(8 x 50 ohm x P / 2), P in W. Each step starts
* afresh and is recorded as the conversion testbench's record is, so each settles alike.
.control
set num_threads = 1
save rf if xdut.ga xdut.gb rf_source lop_source lon_source vsupply#branch
set wr_singlescale
set wr_vecnames
let step = 0
foreach dbm -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6
  let step = step + 1
  let open = sqrt(200 * 10^($dbm / 10) / 1000)
  alterparam lo_open = $&open
  reset
  tran $record_step $record_stop $record_start
  linearize v(if) v(xdut.ga) v(xdut.gb) i(vsupply) v(rf_source) v(lop_source) v(lon_source)
  let if_out = v(if)
  let gate_a = v(xdut.ga)
  let gate_b = v(xdut.gb)
  let supply = -i(vsupply)
  let rf_open = v(rf_source)
  let lop_open = v(lop_source)
  let lon_open = v(lon_source)
  set record = losweep{$&step}.txt
  wrdata $record if_out gate_a gate_b supply rf_open lop_open lon_open
end
.endc
.end
