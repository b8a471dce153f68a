* cuapair_shm2x compression: the input 1 dB compression point found by a search in one run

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

* The first step is the reference at -30 dBm and the second is at -12 dBm, below the point. Each
* later step goes where the rise of the loss over the reference reaches 1 dB on the line through
* the last two steps, with log10 of the rise against dBm, and 0.05 dB past it so that the point
* is soon bracketed from both sides. A step moves at most 4 dB, and a step that would leave the
* bracket goes to its middle. The search stops when the bracket is 0.25 dB wide or after 12
* steps. Each step starts afresh and is recorded as the conversion testbench's record is, with
* the power it asks for. The loss that steers the search is a DFT of the 10 MHz product over the
* record; the post script reads every record again, so a step placed badly costs time, never a
* wrong point.
.control
set num_threads = 1
save rf if xdut.ga xdut.gb rf_source vsupply#branch
set wr_singlescale
set wr_vecnames

* search state
let step = 0
let dbm = -30
let reference = 0
let low = 0
let high = 0
let have_low = 0
let have_high = 0
let last_dbm = 0
let last_rise = 0
let have_last = 0
let done = 0

while done = 0
  setplot const
  let step = step + 1
  let open = sqrt(0.4 * 10^(dbm / 10))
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
  let asked = 0 * if_out + dbm
  set record = compression{$&step}.txt
  wrdata $record if_out gate_a gate_b supply rf_open rf_node asked

  * loss of this step: the 10 MHz product in 1 kohm, (I^2 + Q^2) / 500 W
  let phase = 6.283185307179586 * 10e6 * time
  let loss = dbm - 10 * log10(2000 * (mean(if_out * cos(phase))^2 + mean(if_out * sin(phase))^2))
  set data = $curplot
  setplot const
  let loss = {$data}.loss

  if step = 1
    let reference = loss
    let dbm = -12
  else
    let rise = loss - reference

    * bracket
    if rise < 1
      if have_low = 0 or dbm > low
        let low = dbm
        let have_low = 1
      end
    else
      if have_high = 0 or dbm < high
        let high = dbm
        let have_high = 1
      end
    end
    if have_low = 1 and have_high = 1
      if high - low <= 0.25
        let done = 1
      end
    end
    if step >= 12
      let done = 1
    end

    * aim step
    let slope = 0.1
    if have_last = 1 and last_rise > 0.001 and rise > 0.001
      let secant = (log10(rise) - log10(last_rise)) / (dbm - last_dbm)
      if secant > 0.02
        let slope = secant
      end
    end
    if rise > 0.001
      let aim = dbm - log10(rise) / slope
    else
      let aim = dbm + 3
    end
    if rise < 1
      let aim = aim + 0.05
    else
      let aim = aim - 0.05
    end
    if aim > dbm + 4
      let aim = dbm + 4
    end
    if aim < dbm - 4
      let aim = dbm - 4
    end
    if have_low = 1 and have_high = 1
      if aim <= low + 0.02 or aim >= high - 0.02
        let aim = (low + high) / 2
      end
    end
    let last_dbm = dbm
    let last_rise = rise
    let have_last = 1
    let dbm = aim
  end
end
echo "steps $&step" > compression_steps.txt
.endc
.end
