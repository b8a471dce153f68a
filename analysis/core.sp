* switch pair core between a 50 ohm RF source and the IF hold cap, gates driven by ideal pulses

.param vdd=1.2 ratio=1 duty=0.25 bias=0.4 edge=50p sine=0 slow=1
.param period={slow / f_lo} rise={edge * slow}
.param swing={ratio * vdd}
.param pswing={swing * (1 - sine)} sswing={swing * sine / 2}

* RF source, -30 dBm available
Vrf source 0 dc 0 sin(0 20m {f_rf / slow})
Rsource source rf 50
Xpair rf if ga gb pair
Chold if 0 {5p * slow}
Rload if 0 1k

* gate drive, B half a period after A
Vga ga ga_sine pulse({bias - pswing * duty} {bias + pswing * (1 - duty)} 0 {rise} {rise} {duty * period - rise} {period})
Vga_sine ga_sine 0 sin(0 {sswing} {f_lo / slow} 0 0 0)
Vgb gb gb_sine pulse({bias - pswing * duty} {bias + pswing * (1 - duty)} {period / 2} {rise} {rise} {duty * period - rise} {period})
Vgb_sine gb_sine 0 sin(0 {sswing} {f_lo / slow} 0 0 180)

* Written by analysis/study.tcl into the run folder. With slow > 1 every time and the hold cap
* are multiplied by slow, which keeps each termination at its sideband and divides the devices'
* charge currents by slow.
.include models.sp
.include pair.sp
.include sweep.sp

.control
set num_threads = 1
set index = 0
set wr_vecnames

* pulses, then sines
foreach ratio $ratios
  foreach duty $duties
    alterparam ratio = $ratio
    alterparam duty = $duty
    reset
    tran $tstep $tstop $tstart
    linearize v(if) v(ga)
    let index = $index + 1
    set index = "$&index"
    wrdata core_{$index}.txt v(if) v(ga)
  end
end
alterparam sine = 1
alterparam duty = 0.5
foreach ratio $ratios
  alterparam ratio = $ratio
  reset
  tran $tstep $tstop $tstart
  linearize v(if) v(ga)
  let index = $index + 1
  set index = "$&index"
  wrdata core_{$index}.txt v(if) v(ga)
end
.endc
.end
