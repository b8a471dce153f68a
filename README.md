# cuapair-cells

cuapair-cells is a library of matched layout primitives for SKY130 low-threshold devices at a 1.2 V supply (1.1 V minimum), drawn by Magic Tcl scripts, and the blocks built from them. The first block is a 2x sub-harmonic down-mixer whose anti-parallel switch pair cancels even-order products only as well as its layout is symmetric. Every primitive is therefore generated from a small Tcl dict, read back and signed off from its layout.

The library so far holds the common-centroid switch pair (`swpair`) and the p+ and n-well guard rings (`ring`). Each cell in `params/` is drawn by `cells/generate.tcl` into a Magic layout, a SPICE subcircuit written from the dict alone, and a LEF abstract. The layout checks in `checks/` then read each cell back from its layout and check that the matched devices share one centroid, that every row ends in dummies and that the guard ring is closed. `doc/primitives.md` describes the cells and the checks, and `doc/design_review.rst` keeps the design review of the architecture as a table of failing cases.

The mixer, `cuapair_shm2x`, exists so far as a SPICE schematic kept as source, `blocks/shm2x/shm2x.spice`, with its conversion testbench, `benches/conversion.sp`, which reads the conversion loss, 1x rejection, LO leakage, supply current and the switch gates' drive from one coherent record, and the testbench of its LO drive alone, `benches/lodrive.sp`. `doc/shm2x.md` describes the block and gives its figures. It is signed off on its schematic by `signoff/shm2x.toml` until it is laid out.

## Set-up

The project installs no EDA tool of its own. Magic, Netgen, ngspice, KLayout and the `signoff` command are expected on `PATH`, as they are on the project's build machine (Magic 8.3.629, Netgen 1.5.321, ngspice 45, KLayout 0.30.8). The sky130A kit is an open_pdks build of the SkyWater SKY130 kit (its `.config/nodeinfo.json` names the open_pdks commit). It is read from `$PDK_ROOT/sky130A`, and `PDK_ROOT` defaults to `/opt/pdk`. The Makefile takes Magic's tech from `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc` and the models from `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`. Every cell depends on that magicrc, so a new kit redraws them all. When the kit is missing, the generator removes the cell's old views and stops with a message that names `PDK_ROOT`, and `checks/flatten.tcl` stops the same way. From Debian, `make test` and sign-off need `tcl` (with its own tcltest), `make` and `patch`, and `make analysis` and `make rejection` need `gnuplot` with its `pngcairo` terminal (Debian's `gnuplot-nox`). `.ci/run` installs all four. Each study looks for its tools before it starts, stops with one line naming a missing one, and moves its report and picture into `doc/results/` together only when every step has succeeded. `make test` stops at once with one line when `magic`, `ngspice` or `make` is missing.

A single cell is built with `make build/mag/NAME.mag`, which writes its layout and its SPICE and LEF views from `params/NAME.tcl`. `make build/checks/NAME.flat` then reads it back, and `tclsh checks/run.tcl NAME` runs its layout checks. A new dict in `params/` must also be listed in a configuration in `signoff/`, or `make test` fails and names it; `doc/primitives.md` gives every step of adding a primitive, with an example. Numbers in a dict are plain decimals (`7.5`, `0.15`, `16`), and any other form (`0x10`, `+2`, `2e0`) stops the generator with the key's name. A cell whose build fails in any way fails `make`, and its views are removed, so no view of an earlier build can pass for a new one. An old view that sits in a folder that refuses writes can't be removed, and the message names it. After a failed build, `make clean` removes everything under `build/`, so the next `make` starts from the dicts. The Makefile and every script take their paths from the project's root, so they can be started from any folder, and the unit tests write only into a temporary folder of their own, which the run removes.

## Commands

On a fresh machine, from the project root:

| Command | What it does |
|---|---|
| `make` | builds every view from `params/`, runs the layout checks and the listed check, and then `signoff run` on each configuration in `signoff/` |
| `make test` | runs the layout checks, the listed check and the unit tests in `tests/`, some of which run ngspice; the last line is `N passed, N failed` |
| `make signoff-NAME` | signs off one configuration, `signoff/NAME.toml` (for example `make signoff-primitives`), after the layout checks and the listed check |

Other targets: `make cells` builds the views into `build/`, `make check` runs only the layout checks, `make listed` checks that every dict in `params/` and every block in `blocks/` is a cell of a configuration and that every listed cell has one of them, and `make configs` prints the configurations that `make` and CI sign off (every `signoff/*.toml` but the limits files). The listed check always reads every configuration, so `make CONFIGS=signoff/primitives.toml signoff` narrows only the sign-off. `make analysis` compares the mixer's conversion loss at tt with the conductance analysis at the drive its gates see (`doc/results/block.md`), then runs the conductance study of the switch pair against ngspice and writes `doc/results/analysis.md`, whose conclusions are drawn in `doc/conductance.md` (about 5 minutes with three ngspice runs at a time, 13 minutes of CPU, not part of CI). `make rejection` runs the conversion testbench with 40 mismatch samples at each of the five corners and writes `doc/results/rejection.md` and its histogram, which set each sample's 1x rejection against what its gates' timing predicts (about 7 minutes on eight cores, 40 minutes of CPU, not part of CI); `make rejection REUSE=1` writes both again from the samples that the last whole run kept. The two studies share signoff's simulation folder, so they must not run at the same time. `make views` makes the committed `views/` exactly the SPICE and LEF views of the dicts in `params/`, and `make pictures` renders the layout pictures and overwrites the committed ones in `doc/pictures/`. After a change of the generator or a dict, run `make views` and commit the views, because sign-off compares them with the ones just built.

## Tools

| Tool | Used for |
|---|---|
| `magic` 8.3 with the sky130A tech files under `$PDK_ROOT` | drawing and extraction |
| `netgen` | LVS, run by `signoff` |
| `ngspice` 45 | testbenches, with `libs.tech/combined/sky130.lib.spice` |
| `tclsh` 8.6 with tcltest | tests and analysis |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, the specification rows and the planted faults |
| `klayout` | only for `make pictures` |
| `gnuplot` (`gnuplot-nox`) | only for `make analysis` and `make rejection` |

`signoff run signoff/NAME.toml` ends in one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of open items, which CI prints. No release is cut while that list holds a row.

`.ci/run` installs the Debian packages it uses, builds every view from source, runs `make test`, runs `signoff run` on each configuration that `make configs` names and prints `signoff/pending`. It fails when any of these fails.
