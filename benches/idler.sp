* cuapair_shm2x idler terminations: the pair and a single switch, the RF port's idlers in 50 ohm and shorted

.include lib/record.sp

* The testbench's own settings, changed by each case: r_hold holds gate B at VSS when small, and
* r_trap puts the idler short across the RF port when small.
.param r_hold=1e12 r_trap=1e12

Vsupply vdd 0 {vdd}
Xdut rf lop lon if vdd 0 cuapair_shm2x

* LO, 0 dBm in anti-phase, as in the conversion testbench
Vlop lop_source 0 dc 0 sin(0 0.4472 {f_lo} 0 0 0)
Vlon lon_source 0 dc 0 sin(0 0.4472 {f_lo} 0 0 180)
Rlop lop_source lop 50
Rlon lon_source lon 50

* one RF tone at 2fLO + fIF, -30 dBm available, so that every product lies on a multiple of fIF
Vrf rf_source 0 dc 0 sin(0 20m {f_rf2x} 0 0 0)
Rrf rf_source rf 50

Rif if 0 1k

* A single switch: gate B held at VSS through r_hold, switch A and the rest of the block as built.
* The node is the block's own gate net, reached by its flattened name.
Rhold xdut.gb 0 {r_hold}

* The idler short, an ideal network of the testbench (benches/lib/idler_trap.sp, written by
* analysis/idler_network.tcl), across the RF port through r_trap. It is open at every sideband
* fIF + n fLO with n even up to |n| = 24, and shorts the LO's harmonics and the idlers, the
* sidebands with n odd. Its slowest natural mode with the port decays with a time constant of
* 58 ns, by the design scan that analysis/idler_network.tcl describes, so the record starts at
* 400 ns, over five of them, and 200 ns later than the other testbenches' records.
* benches/lib/idler.tcl reads that start from this deck, and checks the halves of each record.
.include lib/idler_trap.sp

Vtrap rf trap 0
Rtrap trap trap_in {r_trap}
Xtrap trap_in idler_trap

* The port check: the port as each case leaves it, the 50 ohm source and the branch through the
* shorting and the open value of r_trap, driven by 1 A of AC so that each node reads its impedance.
Ishort 0 z_short dc 0 ac 1
Rshort_source z_short 0 50
Rshort z_short short_in 1u
Xshort short_in idler_trap
Iopen 0 z_open dc 0 ac 1
Ropen_source z_open 0 50
Ropen z_open open_in 1e12
Xopen open_in idler_trap

* As in the conversion testbench
.options reltol=3e-5

* The port check at every multiple of fIF up to 24 fLO + fIF, then the four cases, each a fresh run
* with a record of the conversion testbench's step and length from idler_start: the pair
* shorted, the pair in 50 ohm, the single switch shorted and the single switch in 50 ohm. Keep
* the times quoted, as in benches/lib/record.sp.
.control
set num_threads = 1
save if xdut.ga xdut.gb rf rf_source vtrap#branch z_short z_open
set idler_start = "400n"
set idler_stop = "599.951171875n"
set wr_singlescale
set wr_vecnames
ac lin 481 10meg 4810meg
let short_re = real(v(z_short))
let short_im = imag(v(z_short))
let open_re = real(v(z_open))
let open_im = imag(v(z_open))
wrdata idler_ports.txt short_re short_im open_re open_im
setplot const
let run = 0
foreach hold 1e12 1m
  foreach trap 1u 1e12
    let run = run + 1
    alterparam r_hold = $hold
    alterparam r_trap = $trap
    reset
    tran $record_step $idler_stop $idler_start 20p
    linearize v(if) v(xdut.ga) v(xdut.gb) v(rf) v(rf_source) i(vtrap)
    let if_out = v(if)
    let gate_a = v(xdut.ga)
    let gate_b = v(xdut.gb)
    let rf_node = v(rf)
    let rf_open = v(rf_source)
    let trap_current = i(vtrap)
    set record = idler{$&run}.txt
    wrdata $record if_out gate_a gate_b rf_node rf_open trap_current
  end
end
.endc
.end
