# Primitives

Each primitive is drawn from a Tcl dict in `params/NAME.tcl`, one cell per file. `cells/generate.tcl` runs in Magic, checks the dict, paints every rectangle with Magic's paint commands and writes three views:

| View | Path | Written from |
|---|---|---|
| layout | `build/mag/NAME.mag` | the drawn shapes |
| SPICE subcircuit | `build/views/spice/NAME.spice`, committed in `views/spice/` | the dict alone |
| LEF abstract | `build/views/lef/NAME.lef`, committed in `views/lef/` | the drawn shapes |

Because the SPICE view never looks at the layout, LVS compares two independent descriptions of the cell. Devices are drawn finger by finger, so the extracted netlist holds one device per finger and each finger gets its own mismatch draw. The SKY130 numbers live once in `cells/rules.tcl`, each named after its rule.

A dict that breaks a rule stops the generator with a message that names the key and the limit, and nothing is written for that cell. Views left by an earlier build of the same cell are removed, so `make` fails rather than signing off a stale layout. For example, `w 0.415` gives

    generate: cuapair_swpair_narrow: w 0.415 um is below the nfet_01v8_lvt model's least width of 0.42 um

## Switch pair (`swpair`)

Two nfet switches, A and B, sit between the same drain (`D`) and source (`S`) nets with separate gates. The fingers share one diffusion strip per row, so the two switches differ only in gate order. The pattern gives the gate order of each row, top row first, and rows are split by `/`. A 2D pattern such as `ABBAABBA/BAABBAAB` puts the centroids of A and B on the same point. Each row ends in dummy fingers whose gate is tied to `VSS` and whose drain and source are shorted onto the strip next to them, so both ends of every matched finger see the same neighbourhood.

The S/D strips are contacted along their whole width and strapped in met1. Over each row, alternate met2 buses collect `D` and `S` (one pair per 2.5 um of finger width). The gates are contacted on the outer side of their row and run in met1 to the `GA` and `GB` buses, and met1 spines at the sides join the buses of all rows. The `D` and `S` spines are 2 um wide because they carry the switch current from the far row to the pins. A p+ tap ring on `VSS` surrounds the pair and ties the bodies; the dummy gates reach it in li.

| Key | Meaning | Default | Limits |
|---|---|---|---|
| `kind` | `swpair` | | |
| `name` | cell name, equal to the file's name, with the `cuapair_` prefix | | |
| `device` | kit device | `nfet_01v8_lvt` | `nfet_01v8_lvt` or `nfet_01v8` |
| `w` | finger width in um | | at least 0.42 (model bin) and 0.8 (room for a D and an S bus over the row), on the 0.005 um grid |
| `l` | finger length in um | 0.15 | at least 0.15, on the 0.005 um grid |
| `fingers` | fingers of each switch | | each of A and B appears exactly this often in `pattern` |
| `pattern` | gate order, one letter a finger, rows split by `/` | | letters A and B, rows of equal length, one row or an even number of rows |
| `dummies` | dummy fingers at each row end | 1 | at least 1 |
| `ring` | guard ring | `p` | `p` or `pn`, because the nfet bodies need the p+ tap |

| Port | Description |
|---|---|
| `D` | common drain, met2 at the left edge |
| `S` | common source, met2 at the right edge |
| `GA` | gate of switch A, met2 at the left edge |
| `GB` | gate of switch B, met2 at the right edge |
| `VSS` | bodies, dummy gates and the p+ ring, met1 ring |
| `VDD` | n-well ring, only with `ring pn` |

| Cell | Fingers a switch | Finger W/L (um) | Pattern | Size (um) | Area (um2) |
|---|---|---|---|---|---|
| `cuapair_swpair_w8` | 4 | 2.0/0.15 | `ABBA/BAAB` | 10.94 x 9.90 | 113.6 |
| `cuapair_swpair_w120` | 16 | 7.5/0.15 | `ABBAABBAABBAABBA/BAABBAABBAABBAAB` | 16.70 x 20.90 | 358.5 |

The sizes are the LEF's, and the areas are the `area_um2` figures of `signoff run signoff/primitives.toml`, which include the implant around the ring.

![cuapair_swpair_w120](pictures/cuapair_swpair_w120.png)

*`cuapair_swpair_w120`, rendered by `make pictures`.*

The `swpair` testbench (`benches/swpair.sp`) turns each switch on with its gate at VDD and 10 mV across it. The switch pairs are extracted with wiring resistance (`parasitics = "rc"`), so the figures include the straps, buses and spines. The table below is the one that `signoff run signoff/primitives.toml` wrote on those netlists, at tt, `ss_1v10` and `ff_1v32`, with 20 mismatch samples at tt for the match rows. The limits are the library's own datasheet values.

| Row | Limit | Worst | Unit | Where |
|---|---|---|---|---|
| On-resistance of switch A of `cuapair_swpair_w8` | at most 320 | 275.2 | ohm | ss_1v10 |
| On-resistance of switch B of `cuapair_swpair_w8` | at most 320 | 275.3 | ohm | ss_1v10 |
| On-resistance of switch A of `cuapair_swpair_w120` | at most 20 | 18.82 | ohm | ss_1v10 |
| On-resistance of switch B of `cuapair_swpair_w120` | at most 20 | 18.82 | ohm | ss_1v10 |
| A/B on-resistance difference of `cuapair_swpair_w8`, mean + 3 sigma | at most 5 | 1.81 | % | tt, 20 samples |
| A/B on-resistance difference of `cuapair_swpair_w120`, mean + 3 sigma | at most 1 | 0.42 | % | tt, 20 samples |

Without wiring resistance (`parasitics = "c"`) the same bench read 15.4 ohm for `cuapair_swpair_w120` at `ss_1v10`. Of the 3.4 ohm difference, part is the metal and part is how Magic's resistance extraction lumps each finger's contact arrays into a few nodes. The figure moved from 18.4 to 20.4 ohm when the met2 buses over a row were changed from one pair to six pairs, although more buses can only shorten the real current path. We sign off on the larger figure.

## Guard rings (`ring`)

A `p` ring is a closed p+ tap band on `VSS`. An `n` ring is an n-well band holding a closed n+ tap band on `VDD`. A `pn` ring puts a p ring inside an n ring. Each band carries li and met1 over its whole length and is contacted all round except at the corners. The same code draws the ring of a switch pair, where the ring's inside edge keeps 0.4 um from everything inside it.

| Key | Meaning | Limits |
|---|---|---|
| `kind` | `ring` | |
| `name` | cell name, equal to the file's name | |
| `w`, `h` | width and height of the opening in um | at least 0.37, on the 0.005 um grid |
| `ring` | `p`, `n` or `pn` | |

| Band | Width (um) |
|---|---|
| tap, li and met1 | 0.5 |
| n-well of an n ring | 1.0, with the n+ tap in its middle |
| p+ tap to the n-well in a `pn` ring | 0.3 |

| Port | Description |
|---|---|
| `VSS` | the p+ ring, met1 |
| `VDD` | the n+ ring and its well, met1 |

| Cell | Opening (um) | Size (um) | Area (um2) |
|---|---|---|---|
| `cuapair_ring_p10x10` | 10 x 10 | 11.0 x 11.0 | 126.6 |
| `cuapair_ring_n10x10` | 10 x 10 | 12.0 x 12.0 | 144.0 |

![cuapair_ring_n10x10](pictures/cuapair_ring_n10x10.png)

*`cuapair_ring_n10x10`, rendered by `make pictures`.*

## Sign-off

`signoff/primitives.toml` lists every cell. `signoff run signoff/primitives.toml` runs the kit's DRC (KLayout and Magic's full rules), LVS with device sizes, extraction, the LEF check, the `swpair` bench at three corners and under mismatch, and compares the committed views with the rebuilt ones. The planted fault `stale_view` changes one finger width in a committed SPICE view and must be caught by that comparison.

The read-back checks of centroid, dummies and ring closure are not written yet. They are open items in `signoff/pending`.
