* cuapair switch pairs: on-resistance of each switch and the A/B match

Vsup sup 0 {vdd}

Xw8 d8 0 ga8 gb8 0 cuapair_swpair_w8
Vd8 d8 0 10m
Vga8 ga8 0 {vdd}
Vgb8 gb8 0 0

Xw120 d120 0 ga120 gb120 0 cuapair_swpair_w120
Vd120 d120 0 10m
Vga120 ga120 0 {vdd}
Vgb120 gb120 0 0

.control
set num_threads = 1
op
let supply = v(sup)
let ra8 = 0.01 / abs(i(vd8))
let ra120 = 0.01 / abs(i(vd120))
set ra8 = $&ra8
set ra120 = $&ra120

* switch B on, switch A off
alter vga8 dc = 0
alter vgb8 dc = $&supply
alter vga120 dc = 0
alter vgb120 dc = $&supply
op
let rb8 = 0.01 / abs(i(vd8))
let rb120 = 0.01 / abs(i(vd120))

let match8 = 200 * abs($ra8 - rb8) / ($ra8 + rb8)
let match120 = 200 * abs($ra120 - rb120) / ($ra120 + rb120)
echo "ron_a_w8_ohm = $ra8"
echo "ron_b_w8_ohm = $&rb8"
echo "ron_match_w8_pct = $&match8"
echo "ron_a_w120_ohm = $ra120"
echo "ron_b_w120_ohm = $&rb120"
echo "ron_match_w120_pct = $&match120"
.endc
.end
