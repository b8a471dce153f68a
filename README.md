# cuapair-cells

cuapair-cells is a library of matched layout primitives for SKY130 low-threshold devices at a 1.2 V supply (1.1 V minimum), drawn by Magic Tcl scripts, and the blocks built from them. The first block will be a 2x sub-harmonic down-mixer whose anti-parallel switch pair cancels even-order products only as well as its layout is symmetric. Every primitive is therefore generated from a small Tcl dict, read back and signed off from its layout.

The library so far holds the common-centroid switch pair (`swpair`) and the p+ and n-well guard rings (`ring`). Each cell in `params/` is drawn by `cells/generate.tcl` into a Magic layout, a SPICE subcircuit written from the dict alone, and a LEF abstract. The layout checks in `checks/` then read each cell back from its layout and check that the matched devices share one centroid, that every row ends in dummies and that the guard ring is closed. `doc/primitives.md` describes the cells and the checks, and `doc/design_review.rst` keeps the design review of the architecture as a table of failing cases.

## Commands

On a fresh machine, from the project root:

| Command | What it does |
|---|---|
| `make` | builds every view from `params/`, runs the layout checks and then `signoff run` on each configuration in `signoff/` |
| `make test` | runs the layout checks and the unit tests in `tests/`; the last line is `N passed, N failed` |

Other targets: `make cells` builds the views into `build/`, `make check` runs only the layout checks, `make analysis` runs the conductance study of the switch pair against ngspice and writes `doc/results/analysis.md` (about 4 minutes, not part of CI), `make views` copies the SPICE and LEF views into the committed `views/`, and `make pictures` renders the layout pictures of `doc/pictures/`. After a change of the generator or a dict, run `make views` and commit the views, because sign-off compares them with the ones just built.

## Tools

| Tool | Used for |
|---|---|
| `magic` 8.3 with the sky130A tech files under `$PDK_ROOT` | drawing and extraction |
| `netgen` | LVS, run by `signoff` |
| `ngspice` 45 | testbenches, with `libs.tech/combined/sky130.lib.spice` |
| `tclsh` 8.6 with `tcllib` | tests and analysis |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, the specification rows and the planted faults |
| `klayout` | only for `make pictures` |
| `gnuplot` | only for `make analysis` |

`signoff run signoff/NAME.toml` ends in one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of open items, which CI prints. No release is cut while that list holds a row.

`.ci/run` installs the Debian packages it uses, runs `make test`, builds every view from source, runs `signoff run` on each configuration and prints `signoff/pending`. It fails when any of these fails.
