# cuapair-cells

cuapair-cells is a library of matched layout primitives for SKY130 low-threshold devices at a 1.2 V supply (1.1 V minimum), drawn by Magic Tcl scripts, and the blocks built from them. The first block is a 2x sub-harmonic down-mixer whose anti-parallel switch pair cancels even-order products only as well as its layout is symmetric. Every primitive is therefore generated from a small Tcl dict, read back and signed off from its layout.

The library so far holds the common-centroid switch pair (`swpair`), the MIM cap array (`mimarray`) with the mixer's coupling pair and IF hold cap, and the p+ and n-well guard rings (`ring`). Each cell in `params/` is drawn by `cells/generate.tcl` into a Magic layout, a SPICE subcircuit written from the dict alone, and a LEF abstract. Each primitive kind is one file, `cells/KIND.tcl`, which holds its defaults, dict check, drawing, ports, SPICE devices and layout checks, and the generator, views and checks find a kind by its name. The layout checks in `checks/` read each cell back from its layout and check that the matched devices share one centroid, that every row ends in dummies and that the guard ring is closed. The balance check reads the netlist that `signoff extract` writes for each matched cell and checks that partner nets (GA and GB) have the same capacitance to every other net and to ground. They read nets by their labels, so a net that the layout leaves in pieces under one label stops them before any check. `doc/primitives.md` describes the cells and the checks. The project's shared Tcl code is in `lib/`, where `files.tcl` reads and writes text files and `config.tcl` reads the sign-off configurations.

The mixer, `cuapair_shm2x`, exists so far as a SPICE schematic kept as source, `blocks/shm2x/shm2x.spice`, and is signed off on it by `signoff/shm2x.toml` until it is laid out. Its conversion testbench, `benches/conversion.sp`, reads the conversion loss, 1x rejection, LO leakage, supply current and the switch gates' drive from one coherent record. The record and the testbench tones are defined once, in `benches/lib/record.sp`, which the decks and `benches/lib/spectrum.tcl` share, and the FFT bins are computed from the tone frequencies. `benches/compression.sp` searches for the input 1 dB compression point in at most 12 steps of the available power of one RF tone, inside one ngspice run, and `benches/lib/compression.tcl` reads the point from its records. `benches/compression_sweep.sp` steps the same tone from -30 dBm to +6 dBm in 38 steps for `make compression`, and no row reads it. `benches/losweep.sp` steps the available LO power from -30 dBm to +6 dBm in the same way, and `benches/lib/losweep.tcl` finds the least loss and the knee below which the buffer stops making pulses. `benches/idler.sp` runs the pair and a single switch with the RF port's idlers in 50 ohm and shorted by an ideal network of the testbench, `benches/lib/idler_trap.sp`, written by `tclsh analysis/idler_network.tcl`, and `benches/lib/idler.tcl` prints the change of loss of each. `benches/lodrive.sp` holds the LO drive alone and is read by no row; neither is `benches/losweep.sp`. `doc/shm2x.md` is the mixer's datasheet, `doc/rejection.md` explains its 1x rejection over mismatch, `doc/conductance.md` draws the conclusions of the conductance study, and `doc/design_review.rst` keeps the design review as a table of failing cases.

## Set-up

The project installs no EDA tool of its own. Magic, Netgen, ngspice, KLayout and the `signoff` command are expected on `PATH`, as they are on the project's build machine (Magic 8.3.629, Netgen 1.5.321, ngspice 45, KLayout 0.30.8). The sky130A kit is an open_pdks build (its `.config/nodeinfo.json` names the open_pdks commit), read from `$PDK_ROOT/sky130A` with `PDK_ROOT` defaulting to `/opt/pdk`. The Makefile takes Magic's tech from `libs.tech/magic/sky130A.magicrc` and the models from `libs.tech/combined/sky130.lib.spice` under that folder. Every cell depends on the magicrc, so a new kit redraws them all. When the kit is missing, the generator and `checks/flatten.tcl` stop with a message that names `PDK_ROOT`.

From Debian, `make test` and sign-off need `tcl` (with its tcltest), `make` and `patch`, and the studies need `gnuplot` with its `pngcairo` terminal (`gnuplot-nox`). `.ci/run` installs all four. `make test` stops with one line when `magic`, `ngspice` or `make` is missing, and each study does the same for its own tools.

A single cell is built with `make build/mag/NAME.mag`, which writes its layout and its SPICE and LEF views from `params/NAME.tcl`. `make build/checks/NAME.flat` then reads it back, and `tclsh checks/run.tcl NAME` runs its layout checks. A new dict must also be listed in a configuration in `signoff/`, or `make test` fails and names it, and `doc/primitives.md` gives every step of adding a primitive. Numbers in a dict are plain decimals (`7.5`, `0.15`, `16`), and any other form (`0x10`, `+2`, `2e0`) stops the generator with the key's name.

A cell whose build fails in any way fails `make`, and its views are removed, so no view of an earlier build can pass for a new one. An old view in a folder that refuses writes cannot be removed, and the message names it. `make clean` removes everything under `build/`. The Makefile and every script take their paths from the project's root, so they can be started from any folder, and the unit tests write only into a temporary folder that the run removes.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every view from `params/`, runs the layout checks and the listed check, then `signoff run` on each configuration in `signoff/` |
| `make test` | the layout checks, the listed check and the unit tests in `tests/`, some of which run ngspice. The last line is `N passed, N failed` |
| `make signoff-NAME` | signs off `signoff/NAME.toml` alone (for example `make signoff-primitives`) after the layout checks and the listed check |
| `make cells` | builds the views into `build/` |
| `make check` | runs only the layout checks |
| `make listed` | checks that every dict in `params/` and every block in `blocks/` is a cell of a configuration, and that every listed cell has one of them |
| `make configs` | prints the configurations that `make` and CI sign off (every `signoff/*.toml` but the limits files) |
| `make views` | makes the committed `views/` exactly the SPICE and LEF views of the dicts |
| `make pictures` | renders the layout pictures into `doc/pictures/` |
| `make analysis` | the conductance study and the block's loss against it (not in CI) |
| `make rejection` | the 1x rejection study over the sign-off's mismatch samples (not in CI). With `REUSE=1` it writes the report again from its last run's samples |
| `make compression` | the RF power sweep at every corner beside the sign-off's search, its plot, and the compression point read again from a conversion run at tt (not in CI) |
| `make losweep` | the LO power sweep at every corner, its plot, the knee read again from the drive testbench, and the ideal drive of least loss at ss_1v10 (not in CI) |
| `make idler` | the idler testbench at tt, each case's loss, the currents at the RF port, and the same terminations in the conductance analysis (not in CI) |

The listed check always reads every configuration, so `make CONFIGS=signoff/primitives.toml signoff` narrows only the sign-off. After a change of the generator or a dict, run `make views` and commit the views, because sign-off compares them with the ones just built.

Each study runs `signoff sim ... --out` into its own folder (`build/analysis`, `build/rejection`, `build/compression`, `build/losweep` and `build/idler`), so they can run at the same time, and none reads signoff's own folder. `make rejection` simulates with three cores (`signoff sim -j 3`), and `make compression` and `make losweep` with four. It moves its report and picture into `doc/results/` together, only when every step has succeeded, and the report names the make target and the commit it was run at. `make analysis` writes *Conductance analysis against ngspice* and *The block's conversion loss against the conductance analysis*, `make rejection` writes *1x rejection over mismatch* with its histogram, `make compression` writes *Input 1 dB compression of the mixer* with its plot, `make losweep` writes *LO drive sweep of the mixer* with its plot, and `make idler` writes *Idler terminations of the mixer*.

## Tools

| Tool | Used for |
|---|---|
| `magic` 8.3 with the sky130A tech files under `$PDK_ROOT` | drawing and extraction |
| `netgen` | LVS, run by `signoff` |
| `ngspice` 45 | testbenches, with `libs.tech/combined/sky130.lib.spice` |
| `tclsh` 8.6 with tcltest | tests and analysis |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, the specification rows and planted faults |
| `klayout` | only for `make pictures` |
| `gnuplot` (`gnuplot-nox`) | only for the studies, `make analysis`, `make rejection`, `make compression` and `make losweep` |
| `git` | only for the studies, whose reports name the commit they were run at |

`signoff run signoff/NAME.toml` ends in one verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of open items, which CI prints. No release is cut while that list holds a row.

`.ci/run` installs the Debian packages it uses, builds every view from source, runs `make test`, runs `signoff run` on each configuration that `make configs` names and prints `signoff/pending`. It fails when any of these fails.
