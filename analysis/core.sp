* switch pair core between a 50 ohm RF source and the IF hold cap, gates driven by ideal pulses

.param duty=0.25 swing=1.0 bias=0.4 edge=50p sine=0
.param period=5n
.param pswing={swing * (1 - sine)} sswing={swing * sine / 2}

* -30 dBm available at 410 MHz: 20 mV peak open-circuit behind 50 ohm
Vrf source 0 dc 0 sin(0 20m 410meg)
Rsource source rf 50
Xpair rf if ga gb pair
Chold if 0 5p
Rload if 0 1k

* AC-coupled pulses of duty D about the bias, B half a period after A; sine = 1 gives sines instead
Vga ga ga_sine pulse({bias - pswing * duty} {bias + pswing * (1 - duty)} 0 {edge} {edge} {duty * period - edge} {period})
Vga_sine ga_sine 0 sin(0 {sswing} 200meg 0 0 0)
Vgb gb gb_sine pulse({bias - pswing * duty} {bias + pswing * (1 - duty)} {period / 2} {edge} {edge} {duty * period - edge} {period})
Vgb_sine gb_sine 0 sin(0 {sswing} 200meg 0 0 180)

* models, the pair and the sweep lists are written by analysis/study.tcl into the run folder
.include models.sp
.include pair.sp
.include sweep.sp

.control
set index = 0
set wr_vecnames

* pulses at every swing and duty, then sines at every swing
foreach swing $swings
  foreach duty $duties
    alterparam swing = $swing
    alterparam duty = $duty
    reset
    tran 48.828125p 299.951171875n 100n
    linearize v(if)
    let index = $index + 1
    set index = "$&index"
    wrdata core_{$index}.txt v(if)
  end
end
alterparam sine = 1
alterparam duty = 0.5
foreach swing $swings
  alterparam swing = $swing
  reset
  tran 48.828125p 299.951171875n 100n
  linearize v(if)
  let index = $index + 1
  set index = "$&index"
  wrdata core_{$index}.txt v(if)
end
.endc
.end
