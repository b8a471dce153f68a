# Primitives

Each primitive is drawn from a Tcl dict in `params/NAME.tcl`, one cell per file. `cells/generate.tcl` runs in Magic, checks the dict, paints every rectangle with Magic's paint commands and writes three views. A key that the dict leaves out takes the default in its kind's key table below, and a key marked required must be given.

| View | Path | Written from |
|---|---|---|
| layout | `build/mag/NAME.mag` | the drawn shapes |
| SPICE subcircuit | `build/views/spice/NAME.spice`, committed in `views/spice/` | the dict alone |
| LEF abstract | `build/views/lef/NAME.lef`, committed in `views/lef/` | the drawn shapes |

Because the SPICE view never looks at the layout, LVS compares two independent descriptions of the cell. Devices are drawn finger by finger, so the extracted netlist holds one device per finger and each finger gets its own mismatch draw. The SKY130 numbers live once in `cells/rules.tcl`, each named after its rule, and the library's own sizes (ring bands, bus and spine widths) are named once at the top of the file that draws with them. Each kind is one file, `cells/KIND.tcl` (`cells/swpair.tcl`, `cells/mimarray.tcl`, `cells/ring.tcl`), that holds every proc of the kind, and the generator, the view writers and the layout checks find it by the dict's `kind`.

A dict that breaks a rule stops the generator with a message that names the key and the limit, and nothing is written for that cell. Views left by an earlier build of the same cell are removed, so `make` fails rather than signing off a stale layout. For example, `w 0.415` gives

    generate: cuapair_swpair_narrow: w 0.415 um is below the nfet_01v8_lvt model's least width of 0.42 um

The same holds for a `PDK_ROOT` that does not hold the sky130A magicrc. Magic then runs its bare `minimum` tech, which knows none of our layers, so the generator stops before drawing, with a message that names `PDK_ROOT` and the missing file:

    generate: cuapair_ring_n10x10: Magic runs tech 'minimum', not sky130A, because PDK_ROOT (/tmp/emptypdk) holds no sky130A/libs.tech/magic/sky130A.magicrc

## Switch pair (`swpair`)

Two nfet switches, A and B, sit between the same drain (`D`) and source (`S`) nets with separate gates. The fingers share one diffusion strip per row, so the two switches differ only in gate order. The pattern gives the gate order of each row, top row first, and rows are split by `/`. A 2D pattern such as `ABBAABBA/BAABBAAB` puts the centroids of A and B on the same point. Each row ends in dummy fingers whose gate is tied to `VSS` and whose drain and source are shorted onto the strip next to them, so both ends of every matched finger see the same neighbourhood.

The S/D strips are contacted along their whole width and strapped in met1. Over each row, alternate met2 buses collect `D` and `S` (one pair per 2.5 um of finger width). The gates are contacted on the outer side of their row and run in met1 to the `GA` and `GB` buses, and met1 spines at the sides join the buses of all rows. A p+ tap ring on `VSS` surrounds the pair and ties the bodies, and the dummy gates reach it in li.

The whole cell maps onto itself when it is rotated by 180 degrees about the middle of its drawn area, with A and B, and `GA` and `GB`, swapped and `D`, `S` and `VSS` kept. The pattern already does this, since the last row read backwards is the first row with A and B swapped, and the wiring is drawn to follow it:

- The two gate buses of a row run 0.7 um and 1.4 um beyond its diffusion, on the side of its gate contacts. `GA` takes the nearer one in an unmirrored row and `GB` in a mirrored one, so the rotation, which takes each row onto a mirrored one, takes every `GA` bus and stub onto a `GB` one.
- The `GA` spine is on the left and the `GB` spine on the right. `GA` leaves at the left edge beside the top row's `GA` bus, and `GB` at the right edge beside the bottom row's `GB` bus, each the image of the other.
- `D` and `S` each have a 2 um spine on both sides (`S` inner, `D` outer), and each of their buses runs from its left spine to its right one.
- The two middle rows sit back to back. Their `S` buses next to the gap are joined across it into one met2 plate, labelled `S` at the middle of the cell. The `D` buses beyond them are joined over the `D` spines into plates that reach both edges, labelled `D` on the middle line.
- `VSS` is labelled at the lower left and the upper right inside corners of the ring.

Every `D` and `S` label lies on the horizontal middle line, and a mirror about that line also takes A onto B (the wiring of the gates aside, which carries no current when the switches are on), so the extracted on-resistances of A and B come out equal. By the rotation the extracted capacitances of `D` to `GA` and to `GB` are equal too. The balance check of `make check` at commit c04efb3, on the netlist of `signoff extract signoff/primitives.toml cuapair_swpair_w120`, reads 3.40 fF from `D` to `GA` and 3.40 fF from `D` to `GB`, where the first drawing, with `GA` nearer in both rows and the pins on fixed sides, read 4.92 fF and 2.18 fF.

| Key | Meaning | Default | Limits |
|---|---|---|---|
| `kind` | `swpair` | required | |
| `name` | cell name, equal to the file's name, with the `cuapair_` prefix | required | `cuapair_swpair_` and a tag of letters and digits, which names the testbench's figures |
| `device` | kit device | `nfet_01v8_lvt` | `nfet_01v8_lvt` or `nfet_01v8` |
| `w` | finger width in um | required | at least 0.42 (model bin) and 1.12 (room for a D and an S bus over the row, each wide enough for via1), on the 0.005 um grid |
| `l` | finger length in um | 0.15 | at least 0.15, on the 0.005 um grid |
| `fingers` | fingers of each switch | required | each of A and B appears exactly this often in `pattern` |
| `pattern` | gate order, one letter a finger, rows split by `/` | required | letters A and B, rows of equal length, one row or an even number of rows |
| `dummies` | dummy fingers at each row end | 1 | at least 1 |
| `ring` | guard ring | `p` | `p` or `pn`, because the nfet bodies need the p+ tap |

| Port | Description |
|---|---|
| `D` | common drain, met2 at the left and right edges on the middle line |
| `S` | common source, met2 plate at the middle of the cell |
| `GA` | gate of switch A, met2 at the left edge by the top row |
| `GB` | gate of switch B, met2 at the right edge by the bottom row |
| `VSS` | bodies, dummy gates and the p+ ring, met1 ring |
| `VDD` | n-well ring, only with `ring pn` |

| Cell | Fingers a switch | Finger W/L (um) | Pattern | Size (um) | Area (um2) |
|---|---|---|---|---|---|
| `cuapair_swpair_w8` | 4 | 2.0/0.15 | `ABBA/BAAB` | 15.54 x 9.90 | 160.3 |
| `cuapair_swpair_w120` | 16 | 7.5/0.15 | `ABBAABBAABBAABBA/BAABBAABBAABBAAB` | 21.30 x 20.90 | 455.8 |

The sizes are the LEF's, and the areas are the `area_um2` figures of `signoff run signoff/primitives.toml --only drc,lvs,pex,lef,rebuilt` at commit 32d3083, which include the implant around the ring. The second pair of D and S spines makes the cells 4.6 um wider than the first drawing, which had one spine for each and was 10.94 x 9.90 um and 16.70 x 20.90 um.

![cuapair_swpair_w120](pictures/cuapair_swpair_w120.png)

*`cuapair_swpair_w120`, rendered by `make pictures`.*

The `swpair` testbench (`benches/swpair.tcl`) is a command that signoff runs at each corner and sample. It takes the switch pairs from the extracted netlist that signoff gives it, in the order of the bench's `cell` list, and writes one ngspice deck that turns each switch on in turn with its gate at VDD and 10 mV across it. For a pair `cuapair_swpair_TAG` it prints `ron_a_TAG_ohm`, `ron_b_TAG_ohm` and `ron_match_TAG_pct`, the absolute difference of the two as a percentage of their mean. The match rows' statistic, mean + 3 sigma over the samples, is thus taken of the absolute value, which reads below |mean| + 3 sigma of the signed difference. A pair must have the ports `D S GA GB VSS`, with `VDD` after them for `ring pn`, which the bench ties to the supply. All pairs share one run because a sample's mismatch draws follow the devices drawn before them, so a pair listed anywhere but at the end would move the figures of the pairs after it. The switch pairs are extracted with wiring resistance (`parasitics = "rc"`), so the figures include the straps, buses and spines. The table below is from `signoff sim signoff/primitives.toml swpair --corner CORNER` on those netlists at commit e22e0b5, run at tt, `ss_1v10` and `ff_1v32`, with 20 mismatch samples at each of the three corners for the match rows. The limits are the library's own datasheet values.

| Row | Limit | Worst | Unit | Where |
|---|---|---|---|---|
| On-resistance of switch A of `cuapair_swpair_w8` | at most 320 | 274.0 | ohm | ss_1v10 |
| On-resistance of switch B of `cuapair_swpair_w8` | at most 320 | 274.0 | ohm | ss_1v10 |
| On-resistance of switch A of `cuapair_swpair_w120` | at most 20 | 17.80 | ohm | ss_1v10 |
| On-resistance of switch B of `cuapair_swpair_w120` | at most 20 | 17.80 | ohm | ss_1v10 |
| A/B on-resistance difference of `cuapair_swpair_w8`, mean + 3 sigma of its absolute value | at most 5 | 3.08 | % | ss_1v10, 20 samples |
| A/B on-resistance difference of `cuapair_swpair_w120`, mean + 3 sigma of its absolute value | at most 1 | 0.71 | % | ss_1v10, 20 samples |

Without mismatch, A and B read the same to every printed digit at every corner, as the symmetry of the drawing leads us to expect. The same runs gave these on-resistances, A and B alike:

| Cell | tt (ohm) | ss_1v10 (ohm) | ff_1v32 (ohm) |
|---|---|---|---|
| `cuapair_swpair_w8` | 179.35 | 274.05 | 119.42 |
| `cuapair_swpair_w120` | 12.004 | 17.797 | 8.1841 |

The first drawing, with its pins at the top row's buses, read 13.018 ohm for A against 13.027 ohm for B in `cuapair_swpair_w120` at tt (the same command at commit 34842b4). The match rows are run at every corner because mismatch grows as the overdrive falls. The same runs gave these figures of the A/B on-resistance difference, mean + 3 sigma of its absolute value, at each corner:

| Cell | tt (%) | ss_1v10 (%) | ff_1v32 (%) |
|---|---|---|---|
| `cuapair_swpair_w8` | 2.20 | 3.08 | 1.51 |
| `cuapair_swpair_w120` | 0.51 | 0.71 | 0.33 |

These are larger than the first drawing's (1.81, 2.50 and 1.30 %, and 0.42, 0.63 and 0.34 %, in the CI run of commit c47e6b7), although the devices are the same. We read this as a change of draws rather than of the design: a sample's draws follow the order of the devices in the extracted netlist, which depends on the drawing, and 20 samples leave the 3 sigma figure that uncertain.

## Guard rings (`ring`)

A `p` ring is a closed p+ tap band on `VSS`. An `n` ring is an n-well band holding a closed n+ tap band on `VDD`. A `pn` ring puts a p ring inside an n ring. Each band carries li and met1 over its whole length and is contacted all round except at the corners. The same code draws the ring of a switch pair, where the ring's inside edge keeps 0.4 um from everything inside it.

| Key | Meaning | Default | Limits |
|---|---|---|---|
| `kind` | `ring` | required | |
| `name` | cell name, equal to the file's name, with the `cuapair_` prefix | required | |
| `w`, `h` | width and height of the opening in um | required | at least 0.37, on the 0.005 um grid |
| `ring` | `p`, `n` or `pn` | `p` | |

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
| `cuapair_ring_pn10x10` | 10 x 10 | 13.6 x 13.6 | 185.0 |

The areas are from `signoff run signoff/primitives.toml` at commit c47e6b7.

![cuapair_ring_n10x10](pictures/cuapair_ring_n10x10.png)

*`cuapair_ring_n10x10`, rendered by `make pictures`.*

## MIM cap array (`mimarray`)

A `mimarray` is a grid of equal `cap_mim_m3_1` units. Each unit is a met3 bottom plate under a MIM (capm) top plate, which a field of via3 joins to a met4 plate over it. The pattern gives the cap of every unit, top row first, with `A` and `B` for the two caps and `D` for a dummy unit, and `dummies` rings of dummy units go all round it. A 2D pattern such as `ABBA/BAAB` puts the centroids of A and B on the same point, and since its second row read backwards is its first with A and B swapped, the whole array maps onto itself under a turn of 180 degrees with the caps exchanged. A dummy unit has both plates on `VSS`. Its met4 plate drops through via3 to its met3 plate, and a via2 and a met2 strap beside the unit take it to the met1 band of the guard ring, or to a neighbouring dummy. No nwell, diffusion, tap, poly, li or met1 lies under or across a MIM (the kit's capm.10), so these ties and every via stack to the ring lie outside the units, and only met2 runs under a channel.

The units sit on a pitch of the unit side plus a channel of 4.98 um, which holds one met3 track and one met4 track for each cap with the capm spacing of 1.34 um (capm.2b and capm.3) to the plates on either side. Each unit of A takes its top plate up and its bottom plate to the left, to the nearer track of its channel, and each unit of B takes them down and to the right. Every stub has the same width (1.0 um), length (2.34 um on met4, 2.20 um on met3) and layers, and sits on the middle of its unit, so every unit sees the same stubs. The tracks join on spines at the edges of the array: `TA` on the left, `TB` on the right, `BA` below and `BB` above, each leaving on its spine's side. Along tracks and spines a unit further from the pin sees more wire, which is where equal wiring stops. Between the two caps it holds exactly for a pattern that maps onto itself under the turn of 180 degrees, because the generator then draws B's wiring as A's turned, stub for stub and track for track (a test compares every shape and pin of the two). The extracted couplings of `cuapair_mim_pair2p` below are equal for A and B to the last printed digit.

| Key | Meaning | Default | Limits |
|---|---|---|---|
| `kind` | `mimarray` | required | |
| `name` | cell name, equal to the file's name | required | `cuapair_mim_` and a tag of letters and digits, which names the testbench's figures |
| `device` | kit device | `cap_mim_m3_1` | `cap_mim_m3_1` only |
| `w`, `l` | unit's sides in um | required | at least 1.0 (capm.1), on the 0.005 um grid |
| `pattern` | one letter a unit, rows split by `/` | required | `A`, `B` and `D`, rows of equal length, caps lettered from `A`, and every `D` joined to the dummy ring through other `D` units |
| `dummies` | rings of dummy units all round | 1 | at least 1 |
| `ring` | guard ring | `p` | `p`, `n`, `pn` or `none`; with `none` or `n` the dummies tie to a met1 frame on `VSS` with no tap |

The routing gives each cap one side of every channel, so an array holds two caps at most.

| Port | Description |
|---|---|
| `TA`, `TB` | top plate of cap A and B, met4, `TA` at the left edge and `TB` at the right |
| `BA`, `BB` | bottom plate of cap A and B, met3, `BA` at the left edge and `BB` at the right |
| `VSS` | dummy units and the p+ ring, met1 ring |
| `VDD` | n-well ring, only with `ring n` or `pn` |

A single-cap array has `TA BA VSS`. The SPICE view holds one `sky130_fd_pr__cap_mim_m3_1` a unit, dummies too, with the top plate first.

| Cell | Use | Unit (um) | Pattern | Units with dummies | Size (um) | Area (um2) |
|---|---|---|---|---|---|---|
| `cuapair_mim_pair2p` | the two coupling caps | 15.65 x 15.65 | `ABBA/BAAB` | 6 x 4 | 122.48 x 81.22 | 9998.8 |
| `cuapair_mim_hold5p` | the IF hold cap | 24.835 x 24.835 | `AA/AA` | 4 x 4 | 117.96 x 117.96 | 13974 |

The sizes are the LEF's, and the areas are the `area_um2` figures of `signoff run signoff/primitives.toml` at commit 723a1ad. The rings of dummy units take most of the area. Together the two cells need about 24000 um2, more than the mixer's stretch area row of 20000 um2 allows for the whole block.

![cuapair_mim_pair2p](pictures/cuapair_mim_pair2p.png)

*`cuapair_mim_pair2p`, rendered by `make pictures`.*

The `mim` testbench (`benches/mim.tcl`) is a command like the `swpair` one. It holds every port of each array on a source of its own and runs one AC point at 1 MHz, where the units' series resistance does not show. With the top plate of a cap driven, the current at its bottom plate gives the cap, and the current into `VSS` gives the top plate's capacitance to `VSS`. With the bottom plate driven, the current into `VSS` gives the bottom plate's. For an array `cuapair_mim_TAG` it prints `c_X_TAG_pf` for each cap X, `bottom_X_TAG_pct` and `top_X_TAG_pct`, each plate's capacitance to `VSS` as a percentage of its cap, and for two caps `match_TAG_pct`, their absolute difference over their mean, whose row takes mean + 3 sigma of that absolute value as the switch pairs' match rows do. The table below is the one that `signoff run signoff/primitives.toml` wrote at commit 723a1ad on the extracted arrays, at tt, `ss_1v10` and `ff_1v32` (where the MIM corner is high at ss and low at ff), with 20 mismatch samples at each corner for the match row. The limits are the library's own datasheet values: about 2 pF and 5 pF within 20 percent over the corners, and at most a tenth of each cap on the bottom plate. The match row's 0.2 % leaves room for the random spread (below) and fails a systematic difference between the two caps of about 0.15 % or more.

| Row | Limit | tt | ss_1v10 | ff_1v32 |
|---|---|---|---|---|
| `mim_pair_a`, cap A of `cuapair_mim_pair2p` (pF) | 1.6 to 2.4 | 2.0855 | 2.3420 | 1.8445 |
| `mim_pair_b`, cap B (pF) | 1.6 to 2.4 | 2.0855 | 2.3420 | 1.8445 |
| `mim_pair_bottom_a`, `mim_pair_bottom_b`, bottom plate to `VSS` over the cap (%) | at most 10 | 1.47 | 1.31 | 1.66 |
| `mim_pair_match`, difference of A and B over their mean, mean + 3 sigma of its absolute value over 20 samples (%) | at most 0.2 | 0.054 | 0.054 | 0.054 |
| `mim_hold`, cap of `cuapair_mim_hold5p` (pF) | 4 to 6 | 5.2096 | 5.8263 | 4.6265 |
| `mim_hold_bottom`, bottom plate to `VSS` over the cap (%) | at most 10 | 1.01 | 0.91 | 1.14 |

The kit's combined library models the unit as `sw_cap_mim_ca (w + sw_cap_mim_dw) (l + sw_cap_mim_dw)`, 2.0 fF/um2 with the sides grown by 0.15 um at tt, which is its area and perimeter term in one. By hand a 15.65 um unit is then 2.0 x 15.80 x 15.80 = 499.28 fF, and four of them 1.9971 pF. The committed SPICE view of `cuapair_mim_pair2p` reads 1.997 pF for each cap at tt in the same testbench (`mimbench-kit-pair` in `make test`, within the 2 % it asks). The extracted cell reads 4.4 % more, 2.0855 pF, and almost all of the difference is one term: Magic's sky130A extraction rules give met4 over met3 an overlap capacitance of 84 aF/um2 also inside a unit, where the capm plate, on the met4 net, lies between them. That adds about 88 fF between each cap's two plates in the extracted netlist, which silicon does not have, so the extracted values above read about 4 % high. The match is not affected, because both caps carry the same term. The mismatch model draws each unit on its own, with a spread of 0.47 % over the square root of the unit's area in um2, so two caps of four 250 um2 units differ by about 0.021 % (one sigma). By hand, the absolute value of such a spread about zero has a mean of 0.80 sigma and a sigma of 0.60 sigma, so its mean + 3 sigma is 2.6 sigma, 0.055 %, against the 0.054 % that the match row reads.

## Layout checks

DRC and LVS do not see placement, and extraction here holds only R and C, so a pair whose centroids sit apart, a row without its end dummy or an open guard ring would all sign off. `make check` (part of `make test` and `make`) therefore reads every cell back from its layout. `checks/flatten.tcl` and `checks/run.tcl` take every path from the project root above them, so they may be run from any folder. `checks/flatten.tcl` loads the cell in Magic, flattens and extracts it, and writes `build/checks/NAME.flat`: one line per device with its gate rectangle and its nets, or for a MIM unit its capm plate and its top and bottom plate nets, and the rectangles of the tap, n-well (`well n x1 y1 x2 y2`), diffusion, li and met1 layers. The checks in tclsh read that file, print what they measured into `build/checks/NAME.txt` and fail the make when they miss. A missing, empty, cut-short or garbled file fails every check with the line it could not read.

The flat layout names each net by its label, so `checks/flatten.tcl` first makes sure that every net of the extraction is one node. Magic gives a labelled piece that nothing joins to the rest of its net a node of its own under the same label, and a dummy gate cut off from its tie but labelled `VSS` would otherwise read as tied. Two nodes of one name stop the flatten step, which names the net and gives a point and the layer of each piece. With the `dummy_tie_cut` patch below, for example, the flatten step of `cuapair_swpair_w8` stops with

    flatten: cuapair_swpair_w8: net VSS is in 2 unconnected pieces: a node at (4.185, 7.390) um on li, and the substrate at (0.000, 0.500) um on m1

| Check | Passes when | Applies to |
|---|---|---|
| centroid | the area-weighted gate or plate centroids of all matched groups agree within 0.005 um (one grid step) in x and in y, and there are at least two groups | `swpair`, `mimarray` with two caps (and the mirror and pair to come) |
| dummies | every row ends in dummies: in every row of fingers that holds a matched device, the devices at both ends are dummies, and every dummy of the row has the w and l of its matched fingers. In a MIM array every row and every column of units that holds a live unit begins and ends with a dummy unit, and every dummy unit has the size of the live units | `swpair`, `mimarray` |
| symmetry | the dict's `exchange` move (for every matched cell today a turn of 180 degrees about the middle of the drawn area) maps every drawn shape onto the same layer of its partner net, as merged areas with nothing left over, every device onto one of the same type and size whose nets are the partners of its own, and every port label onto its partner's label | `swpair`, `mimarray` with two caps |
| balance | in the netlist that `signoff extract` writes, each net of a partner pair has the same capacitance to every other net (partners swapped) and to ground, within 0.01 fF or 0.1 percent | `swpair`, `mimarray` with two caps |
| ring | a flood fill from every gate, or from the middle of a MIM array and from each of its units, over a grid compressed to the edges of the walls, never reaches the cell boundary through the tap, through the li strap on it, through its met1 band or, for an n ring, through the n-well under it, for each tap type present | every cell |

A matched group is a set of transistors with the same gate net and the same pair of drain and source nets, or capacitors with the same plate nets. Grouping by the drain nets too matters for a mirror, where the reference and output fingers share one gate net. A transistor whose gate is on `VSS` or `VDD`, or a capacitor with both plates on a supply, is a dummy and belongs to no group.

The ring check floods three walls in turn for each tap type: the tap itself, the li rectangles that overlap it and the met1 rectangles that overlap it. An n ring has a fourth, the n-well under its n+ tap (the well rectangles that overlap the tap and those joined to them), since the well is what isolates the devices inside. A gap of one grid step in any wall lets the fill out, and the check reports the point where it leaves. A ring with no li or met1 over its tap, or an n+ tap with no n-well under it, fails too. Magic joins two rectangles of a layer only along a shared edge, not at a shared corner, so the fill also steps diagonally between two wall cells that meet only at a corner: a ring whose bands touch only at a corner point is open, and the check names that corner. A cell with no device, such as a ring cell, is flooded from the middle of its bounding box. A MIM array holds no gate, so it is flooded from the middle of the array, and from every unit as well, so that a unit drawn outside the ring fails as starting outside it.

The dummies check finds the rows as lines of fingers, not as pieces of diffusion. Two gates are neighbours in a row when their spans across the row overlap and diffusion fills the whole space between them over that overlap, with no other gate in it. A row is a chain of neighbours along x or along y, and a gate without a neighbour is a row of its own. A strip of diffusion that joins two rows at their ends therefore leaves them two rows, each of which must end in dummies, and diffusion that leaves even one grid step of the space between two fingers open splits the row there. A gate with no neighbour before it is a first device of its row, and one with no neighbour after it a last.

A MIM array has no diffusion, so there a row is the units that share one y span and a column the units that share one x span, and the array must have dummy units at both ends of both. An array of dummy units alone fails. A cell that holds both transistors and MIM units fails all three checks, which take a cell of one or the other.

The check takes each dummy's size from its gate rectangle, l along the row and w across it (so a row along y works too), and compares it with the matched fingers of the same row. Any difference fails, with the dummy's position and both sizes. A row that passes says so:

    dummies: row 1: 2 dummies of w 2.000 l 0.150 um, like its 4 matched fingers

As an example, here is the centroid check on `cuapair_swpair_w8` (`ABBA/BAAB`, from `build/checks/cuapair_swpair_w8.txt`). The gates are 0.15 x 2.0 um, so every finger has the same weight. Switch A has its bottom-row fingers centred at x 5.23 and 5.71 um (y 3.7) and its top-row fingers at 4.75 and 6.19 um (y 6.2). Its centroid is therefore ((5.23 + 5.71 + 4.75 + 6.19) / 4, (3.7 + 3.7 + 6.2 + 6.2) / 4) = (5.47, 4.95) um. Switch B holds the other four positions and lands on the same point:

    centroid: group {GB D S} of 4 devices at (5.4700, 4.9500) um
    centroid: group {GA D S} of 4 devices at (5.4700, 4.9500) um
    centroid: {GB D S} to {GA D S}: dx 0.0000 dy 0.0000 um
    centroid: pass, largest offset 0.0000 um against 0.005 um

With the `pair_off_centroid` patch, the second row of `cuapair_swpair_w120` becomes `BABABABABABABABA`. The check then reports a largest offset of 0.2400 um, half the 0.48 um finger pitch, and fails. With the `ring_gap` patch, the top segment of every ring is missing, and the ring check reports where the fill leaves the cell, for example `p+ tap open: the fill from (12.430, 6.450) leaves the ring at (8.3500, 20.9000) um` for `cuapair_swpair_w120`. Seven more patches plant the kinds of fault that the checks must see:

- `ring_corner`: the left and right tap bands stop at the inside corners, so the tap bands meet only at corner points; li and met1 are whole. On `cuapair_swpair_w8`: `ring: p+ tap open: the fill from (6.670, 3.700) leaves the ring at (10.4400, 9.4000) um, where two of its rectangles meet only at a corner`.
- `well_gap`: a gap of one grid step across the top band of every n ring's well, under a whole tap, li and met1. On `cuapair_ring_n10x10`: `ring: n-well of the n+ tap open: the fill from (6.000, 6.000) leaves the ring at (6.0025, 12.0000) um`.
- `dummy_long`: the left dummy of the upper row drawn 0.17 um long beside fingers of 0.15 um. On `cuapair_swpair_w8`: `dummies: row 1: the dummy on VSS at (4.270, 6.200) is w 2.000 l 0.170 um, but the matched fingers are w 2.000 l 0.150 um`.
- `dummy_tie_cut`: the li tie from the ring to the left dummy of the upper row is left out, and a `VSS` label is placed on that dummy's gate pad. The flatten step stops on the net `VSS` in two pieces, as shown above.
- `gate_stub_cut`: the met1 stub of the first `GA` finger of the upper row is cut below the `GA` bus, and a `GA` label is placed on the piece that holds the gate contact. On `cuapair_swpair_w8`: `flatten: cuapair_swpair_w8: net GA is in 2 unconnected pieces: a node at (0.000, 7.900) um on m2, and a node at (4.620, 7.415) um on m1`.
- `mim_off_centroid`: `cuapair_mim_pair2p` drawn `AABB/AABB`, with A's two columns on the left and B's on the right. The centroid check reports `{TB BB} to {TA BA}: dx -20.6300 dy 0.0000 um`, two unit pitches, and fails.
- `rows_joined`: the lower row loses its right dummy, and a strip of diffusion joins the two rows at their left end. On `cuapair_swpair_w8`: `dummies: row 2 along x, 5 devices: first is a dummy on VSS at (4.270, 3.700); last is NOT a dummy, its gate is on GB at (6.190, 3.700)`.

### Exchange symmetry

Coinciding centroids do not make the two halves of a pair alike, and an anti-parallel pair cancels even-order products only as well as its halves are alike. The dict therefore names the move that exchanges its matched devices, `exchange rotation`, and the net pairs that the move swaps, `partners` (`{GA GB}` for a switch pair, `{TA TB BA BB}` for the MIM pair, read two at a time). A common-centroid cell must be turned, not mirrored: each of its devices has fingers on both sides of any mirror line, so its gate net crosses the line, and a mirror would map that piece onto itself and short it to its partner. A turn of 180 degrees keeps only its middle point in place. A cell that has no exchange says `exchange none` and a reason, which the check prints.

For this check `checks/flatten.tcl` also writes every rectangle of every drawn layer with its net (`shape LAYER NET x1 y1 x2 y2`), taken from Magic's own selection of each extracted net, every port label (`label LAYER NET x1 y1 x2 y2`), and the dict's `exchange` and `partners`. The check turns the layout about the middle of its drawn area, renames every partner net to its partner and leaves every other net as it is, and compares the result with the layout layer by layer as merged areas, so that Magic's tiling cannot matter. It also maps every device onto one of the same type, w and l whose nets are the partners of its own, and every port label onto its partner's label (a net that maps onto itself, such as `D`, `S` or `VSS`, needs a label at its own image too). It prints the first differing shapes with layer, net, coordinates and area, and fails on any difference. On the redrawn pair it reads

    symmetry: pass, rotation about (10.6500, 10.4500) um swapping GA with GB maps 1957 shapes, 36 devices and 7 labels onto their partners

That line is from `make check` at commit c04efb3. The picture of `cuapair_swpair_w120` turned by 180 degrees with its `GA` and `GB` labels swapped, rendered by `make pictures` (`doc/image.py`), is the same file byte for byte as the picture of the cell above:

![cuapair_swpair_w120 turned by 180 degrees, GA and GB swapped](pictures/cuapair_swpair_w120_image.png)

*`cuapair_swpair_w120` turned by 180 degrees about its middle, with `GA` and `GB` swapped.*

The planted fault `pair_gate_asymmetry` draws the GB bus of every row one grid step nearer its row, with its vias, spine and pin, and leaves GA where it is. The check then finds slivers 0.005 um wide along the bus, for example

    symmetry: metal2 GA (5.830, 19.295)-(14.380, 19.300) um, 0.042750 um2, drawn where the image of GB is not

where the area is the moved edge's length times the step, 8.55 um x 0.005 um. A matched cell with no `exchange`, a bare `exchange none`, a missing, empty or garbled file and a layout without shape lines all fail.

### Wiring balance

Coinciding centroids do not make two partner nets alike. In the first drawing of `cuapair_swpair_w120` the GA bus ran 0.7 um above the diffusion and the GB bus 1.4 um, so the centroid check passed while GA and GB carried different wiring capacitance. The balance check therefore reads the netlist that `signoff extract signoff/primitives.toml NAME` writes to `build/extracted/NAME.spice`, and `make check` runs that extraction first for every matched cell (one whose kind lists the centroid check). Rings and a MIM array of one cap get no balance check.

Magic splits a net into nodes joined by wiring resistors, so the check merges every node that an R line joins into one net, named after its port, and sums parallel capacitors between two nets. `VSS` and the node `0` are ground, because the extraction puts the substrate on `VSS`. The partner pairs come from the dict's `partners` (`{GA GB}` for a switch pair, `{TA TB BA BB}` for the MIM pair, read two at a time). For each pair, the first net's capacitance to every other net is compared with the second net's capacitance to that net's image, where the image of a partner is its own partner and any other net stays itself. TA to BA is thus compared with TB to BB, not with TB to BA. Two values agree when they are within 0.01 fF or 0.1 percent of the larger, whichever is larger. The last line gives the worst comparison, measured against its own tolerance. On that first drawing it read

    balance: fail, worst GA/GB to D: 4.9217 and 2.1844 fF, 2.7373 fF apart against 0.0100 fF, too far

The pair redrawn for the rotation passes with 3.4040 fF from D to each gate (`make check` at commit c04efb3, from `build/checks/cuapair_swpair_w120.txt`), and `cuapair_mim_pair2p` passes with every coupling equal. A matched cell whose dict has no `partners`, a missing netlist, a line the check cannot read, a partner net that is not in the netlist and two ports joined by a wiring resistor all fail. signoff extract stops on a layout that does not match its schematic. `make check` then goes on without that netlist, so the other checks still report and the balance check fails. The check can also be run alone, as `tclsh checks/balance.tcl build/extracted/NAME.spice GA GB`.

## Sign-off

`signoff/primitives.toml` lists every cell, and `make listed` (part of `make test` and `make`) fails on a dict in `params/` that no configuration lists, so a new cell can't reach sign-off without its DRC and LVS. `signoff run signoff/primitives.toml` runs the kit's DRC (KLayout and Magic's full rules), LVS with device sizes, extraction, the LEF check, the `swpair` and `mim` benches at three corners and under mismatch, and compares the committed views with the rebuilt ones. The planted fault `stale_view` changes one finger width in a committed SPICE view and must be caught by that comparison.

The planted faults `ring_gap`, `pair_off_centroid`, `pair_gate_asymmetry`, `mim_off_centroid`, `ring_corner`, `well_gap`, `dummy_long`, `dummy_tie_cut`, `gate_stub_cut` and `rows_joined` are caught by the layout checks above, which signoff runs as `make check` on a patched copy. `dummy_long_lvs` plants the `dummy_long` patch once more and must be caught by LVS, because the long dummy is not merged with the other dummies and the device counts differ. `dummy_tie_cut_lvs` does the same with the `dummy_tie_cut` patch, which LVS reports as the port `VSS` open.

## Adding a primitive

A new cell of a kind that is built already needs no change of the generator, the Makefile or the checks. The Makefile builds every dict in `params/`, and `checks/run.tcl` takes the layout checks from the file of the dict's `kind`. The cell's name is given in these places, in this order:

1. `params/NAME.tcl`, the dict, whose `name` equals the file's name.
2. `signoff/primitives.toml`. A switch pair goes at the end of the `cell` list of the `swpair` bench, and gets a `[[cell]]` table and its datasheet rows before `# Planted faults`. The `[[cell]]` table names the bench that stands in for the logic check, with its reason, and asks for RC extraction. A MIM array goes at the end of the `cell` list of the `mim` bench, with a `[[cell]]` table that asks for C extraction alone, since Magic's resistance extraction can fail on a cell with no MOS. A ring goes into the `cells` list of `[library]`, and needs no bench.
3. `views/spice/NAME.spice` and `views/lef/NAME.lef`, which `make views` copies from the build. They are committed with the dict, and the sign-off compares them with the views it has just built.

As an example, here is a third switch pair, `cuapair_swpair_w16`, with 4 fingers of 4/0.15 um a switch. Its dict is `params/cuapair_swpair_w16.tcl`:

    # mid-size switch pair, 4 fingers of 4/0.15 um a switch
    kind     swpair
    name     cuapair_swpair_w16
    device   nfet_01v8_lvt
    w        4.0
    l        0.15
    fingers  4
    pattern  ABBA/BAAB
    dummies  1
    ring     p
    exchange rotation
    partners {GA GB}

Its name goes on a line of its own at the end of the `cell` list of the `swpair` bench:

        "cuapair_swpair_w16",

Its `[[cell]]` table and rows follow those of `cuapair_swpair_w120`, just before `# Planted faults`. The limits are scaled from those of `cuapair_swpair_w8`, which has half its width: the on-resistance with 1/W (320 ohm / 2 = 160 ohm) and the mismatch with 1/sqrt(WL) (5 % / sqrt(2) = 3.5 %).

    # cuapair_swpair_w16

    [[cell]]
    name = "cuapair_swpair_w16"
    bench = "swpair"
    reason = "an analog switch pair has no logic function; its on-resistance bench stands in"
    parasitics = "rc"

    [[spec]]
    name = "ron_a_w16"
    about = "On-resistance of switch A of cuapair_swpair_w16"
    figure = "swpair.ron_a_w16_ohm"
    max = 160
    unit = "ohm"

    [[spec]]
    name = "ron_b_w16"
    about = "On-resistance of switch B of cuapair_swpair_w16"
    figure = "swpair.ron_b_w16_ohm"
    max = 160
    unit = "ohm"

    [[spec]]
    name = "ron_match_w16"
    about = "On-resistance difference of A and B of cuapair_swpair_w16, mean + 3 sigma of 20 mismatch samples"
    figure = "swpair.ron_match_w16_pct"
    max = 3.5
    unit = "%"
    samples = 20
    statistic = "3sigma"
    corners = ["tt", "ss_1v10", "ff_1v32"]

Then, from the project root:

    make check listed
    make views
    git add params/cuapair_swpair_w16.tcl signoff/primitives.toml views
    git commit -m "Switch pair cuapair_swpair_w16"
    signoff run signoff/primitives.toml

`make check listed` builds the new cell's views, runs its layout checks and confirms that every dict is in a configuration. With this example added, `signoff run signoff/primitives.toml` in the project ended in

    SIGNOFF PASS primitives: 10 passed; not applicable: abutment, routed, liberty, arcs, goals

with the three rows of the new pair met, while the figures of the other two pairs stayed as in the table of the switch pair section. A cell that stays in the library then gets its row in the cell table of its kind's section, with the size from its LEF and the `area_um2` figure of that run, and its rows in the figures tables. `make test` repeats the example in a temporary copy of the project (the test `newcell-signoff`), as a check that these steps still lead to a pass. That copy has no locked files beside it, so there its lock check is not applicable.

A new kind is one new file, `cells/KIND.tcl`, besides its dicts in `params/` and its entries in the configuration. The generator loads the file of a dict's kind when it first meets the kind, so no other file names it. The file defines these procs in the namespace `KIND`, and the generator stops with the names of any that are missing:

| Proc | Returns |
|---|---|
| `KIND::defaults` | every key with its default, "" for a required one |
| `KIND::numbers` | the keys that hold numbers, each a `length` in um or a `count`, which the dict check takes only as plain decimals |
| `KIND::check params` | nothing, and stops with a message on a key that breaks a limit |
| `KIND::draw params` | nothing, and adds the cell's shapes and pin labels |
| `KIND::ports params` | the ports of the SPICE and LEF views in order, the ring's `VSS` and `VDD` included |
| `KIND::devices params` | the device lines of the SPICE subcircuit, written from the dict alone |
| `KIND::checks` | the layout checks that apply to a dict, for example `{centroid dummies ring}` (a MIM array of one cap leaves out `centroid`) |

A kind with a guard ring draws it with the procs of `cells/ring.tcl`, as `cells/swpair.tcl` does. The other files in `cells/` (`rules`, `shapes`, `params`, `route`, `device`, `views` and `generate`) are parts of the generator, and a dict whose kind names one of them is refused. A kind without a file stops the generator with the kinds there are:

    generate: cuapair_diffpair_early: kind 'diffpair' is not built, as cells/diffpair.tcl does not exist (kinds: ring swpair)

The kind then gets a section here with its key, port and cell tables, and cases in `tests/cases/` for `tests/params.test` and `tests/generate.test`. `tests/kinds.test` places a made-up kind in a scratch copy of `cells/` and shows that the dict check, the view writers and the layout checks find it there.

A kind with datasheet rows also gets a bench of its own in the configuration. Like `benches/swpair.tcl`, it can read its cells from the netlist that signoff gives it, so that a new cell of the kind only adds its name to the bench's `cell` list.
