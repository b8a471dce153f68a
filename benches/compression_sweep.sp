* cuapair_shm2x compression sweep: conversion loss against available RF power, one tone at 2fLO + fIF

.include lib/record.sp

* open-circuit amplitude of the RF source, set by each step
.param rf_open=20m

Vsupply vdd 0 {vdd}
Xdut rf lop lon if vdd 0 cuapair_shm2x

* LO, 0 dBm in anti-phase, as in the conversion testbench
Vlop lop_source 0 dc 0 sin(0 0.4472 {f_lo} 0 0 0)
Vlon lon_source 0 dc 0 sin(0 0.4472 {f_lo} 0 0 180)
Rlop lop_source lop 50
Rlon lon_source lon 50

Vrf rf_source 0 dc 0 sin(0 {rf_open} {f_rf2x} 0 0 0)
Rrf rf_source rf 50

Rif if 0 1k

* As in the conversion testbench, whose small-signal loss the first step repeats, so that both
* read the loss at -30 dBm alike
.options reltol=3e-5

* Steps of available RF power in dBm: coarse from the reference of -30 dBm, 0.25 dB from -9 to
* -1.5 dBm, where the loss rises through 1 dB at the eight corners, and coarse again to +6 dBm.
* Each step starts afresh and is recorded as the conversion testbench's record is, so each
* settles alike, with the power that it asks for. A step's open-circuit amplitude is
* sqrt(8 x 50 ohm x P), P in W. The RF node is recorded for the study of what compresses. No row
* reads this sweep, and make compression sets its point beside that of the sign-off's search.
.control
set num_threads = 1
save rf if xdut.ga xdut.gb rf_source vsupply#branch
set wr_singlescale
set wr_vecnames
let step = 0
foreach dbm -30 -20 -14 -10 -9 -8.75 -8.5 -8.25 -8 -7.75 -7.5 -7.25 -7 -6.75 -6.5 -6.25 -6 -5.75 -5.5 -5.25 -5 -4.75 -4.5 -4.25 -4 -3.75 -3.5 -3.25 -3 -2.75 -2.5 -2.25 -2 -1.75 -1.5 0 3 6
  setplot const
  let step = step + 1
  let open = sqrt(0.4 * 10^($dbm / 10))
  alterparam rf_open = $&open
  reset
  tran $record_step $record_stop $record_start
  linearize v(rf) v(if) v(xdut.ga) v(xdut.gb) v(rf_source) i(vsupply)
  let if_out = v(if)
  let gate_a = v(xdut.ga)
  let gate_b = v(xdut.gb)
  let supply = -i(vsupply)
  let rf_open = v(rf_source)
  let rf_node = v(rf)
  let asked = 0 * if_out + $dbm
  set record = compression{$&step}.txt
  wrdata $record if_out gate_a gate_b supply rf_open rf_node asked
end
setplot const
echo "steps $&step" > compression_steps.txt
.endc
.end
