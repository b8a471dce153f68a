# cuapair-cells: views, layout checks and sign-off

# make -f ROOT/Makefile from another folder runs again in ROOT, since every path is the root's
ROOT := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
ifneq ($(realpath $(CURDIR)),$(ROOT))

.PHONY: from-root $(MAKECMDGOALS)
from-root:
	@$(MAKE) --no-print-directory -C $(ROOT) $(MAKECMDGOALS)
$(filter-out from-root,$(MAKECMDGOALS)): from-root
	@:

else

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := $(sort $(basename $(notdir $(wildcard params/*.tcl))))
GENERATOR := $(wildcard cells/*.tcl) lib/files.tcl
VIEWS = build/mag/$(1).mag build/views/spice/$(1).spice build/views/lef/$(1).lef
MAGS := $(CELLS:%=build/mag/%.mag)

# the listed check reads every configuration, whatever CONFIGS is set to
override EVERY_CONFIG := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIGS := $(EVERY_CONFIG)
SIGNOFFS := $(EVERY_CONFIG:signoff/%.toml=signoff-%)

.PHONY: all cells views check listed configs test signoff $(SIGNOFFS) pictures analysis rejection compression losweep idler clean
.DELETE_ON_ERROR:

all: signoff

# views of dicts no longer in params/
STALE := $(filter-out $(foreach cell,$(CELLS),$(call VIEWS,$(cell))), \
	$(wildcard build/mag/*.mag build/views/spice/*.spice build/views/lef/*.lef))

cells: $(MAGS)
	@$(if $(STALE),rm -f $(STALE))

# Cells depend on the kit's magicrc, so a new kit redraws them. Without a kit every cell is
# remade, so the generator removes its old views and stops with a message naming PDK_ROOT.
KIT := $(or $(wildcard $(MAGICRC)),no-kit)
.PHONY: no-kit

# Old views are removed first, so a view found after Magic returns is this run's. Magic reads
# standard input after a script's error, so /dev/null keeps it from waiting at a prompt.
build/mag/%.mag build/views/spice/%.spice build/views/lef/%.lef: params/%.tcl $(GENERATOR) $(KIT)
	@mkdir -p build/log
	@echo "generate $*"
	@rm -f $(call VIEWS,$*)
	@CUAPAIR_CELL=$* $(MAGIC) cells/generate.tcl < /dev/null > build/log/$*.generate.log 2>&1 \
		|| { grep '^generate:' build/log/$*.generate.log >&2 || tail -5 build/log/$*.generate.log >&2; exit 1; }
	@for view in $(call VIEWS,$*); do \
		[ -f $$view ] || { echo "generate: $*: Magic returned without writing $$view" >&2; \
			tail -5 build/log/$*.generate.log >&2; rm -f $(call VIEWS,$*); exit 1; }; \
	done

# committed views
UNKNOWN_VIEWS := $(filter-out $(CELLS:%=views/spice/%.spice) $(CELLS:%=views/lef/%.lef), \
	$(wildcard views/spice/* views/lef/*))

views: cells
	@mkdir -p views/spice views/lef
	$(if $(UNKNOWN_VIEWS),rm -f $(UNKNOWN_VIEWS))
	cp $(CELLS:%=build/views/spice/%.spice) views/spice/
	cp $(CELLS:%=build/views/lef/%.lef) views/lef/

# layout checks
FLATS := $(CELLS:%=build/checks/%.flat)

# Magic's exit status is not trusted here either
build/checks/%.flat: build/mag/%.mag checks/flatten.tcl checks/flat.tcl cells/rules.tcl $(KIT)
	@mkdir -p build/log build/checks
	@rm -f $@
	@CUAPAIR_CELL=$* $(MAGIC) checks/flatten.tcl < /dev/null > build/log/$*.flatten.log 2>&1 \
		|| { grep '^flatten:' build/log/$*.flatten.log >&2 || tail -5 build/log/$*.flatten.log >&2; exit 1; }
	@[ -f $@ ] || { echo "flatten: $*: Magic returned without writing $@" >&2; \
		tail -5 build/log/$*.flatten.log >&2; exit 1; }

# Netlists of the matched cells for the balance check. signoff extract stops on a layout that
# does not match its schematic, so a failed extraction leaves no netlist and make goes on, and
# the balance check fails on the missing netlist while every other check still runs. The views
# are made with the .mag, so only the .mag is named, which keeps make from removing the views
# as intermediate files.
MATCHED := $(shell tclsh checks/run.tcl --matched $(CELLS))
EXTRACTED := $(MATCHED:%=build/extracted/%.spice)

build/extracted/%.spice: build/mag/%.mag signoff/primitives.toml
	@mkdir -p build/log
	@echo "extract $*"
	@rm -f $@
	@signoff extract signoff/primitives.toml $* > build/log/$*.extract.log 2>&1 && [ -f $@ ] \
		|| { echo "extract: $*: no netlist from signoff extract, see build/log/$*.extract.log" >&2; \
			tail -3 build/log/$*.extract.log >&2; rm -f $@; }

check: $(FLATS) $(EXTRACTED)
	@tclsh checks/run.tcl $(CELLS)

# dicts against configurations
listed:
	@tclsh checks/listed.tcl $(EVERY_CONFIG)

# configurations signed off
configs:
	@echo $(CONFIGS)

test: check listed
	@tclsh tests/run.tcl

signoff: check listed
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# signoff-NAME
$(SIGNOFFS): signoff-%: check listed
	signoff run signoff/$*.toml

clean:
	rm -rf build

# pictures for doc/primitives.md, and the switch pair's image under its exchange
PICTURES := $(CELLS:%=doc/pictures/%.png) doc/pictures/cuapair_swpair_w120_image.png
pictures: $(PICTURES)

# the turned copy takes its partners from the dict, so a dict without them stops here
doc/pictures/%_image.png: build/mag/%.mag params/%.tcl doc/image.py doc/render.py doc/gds.tcl
	@mkdir -p build/log build/pictures
	@CUAPAIR_CELL=$* $(MAGIC) doc/gds.tcl < /dev/null > build/log/$*.gds.log 2>&1 \
		|| { tail -5 build/log/$*.gds.log >&2; exit 1; }
	@partners=$$(sed -n 's/^partners *{\(.*\)}/\1/p' params/$*.tcl); \
		[ -n "$$partners" ] || { echo "pictures: params/$*.tcl names no partners" >&2; exit 1; }; \
		klayout -zz -r doc/image.py -rd gds=build/gds/$*.gds -rd out=build/gds/$*_image.gds -rd partners="$$partners"
	klayout -zz -r doc/render.py -rd gds=build/gds/$*_image.gds -rd png=build/pictures/$*_image.png
	mv build/pictures/$*_image.png $@

# each picture is drawn under build/ and moved in whole, so a failed render keeps the old one
doc/pictures/%.png: build/mag/%.mag doc/render.py doc/gds.tcl
	@mkdir -p build/log build/pictures
	@CUAPAIR_CELL=$* $(MAGIC) doc/gds.tcl < /dev/null > build/log/$*.gds.log 2>&1 \
		|| { tail -5 build/log/$*.gds.log >&2; exit 1; }
	klayout -zz -r doc/render.py -rd gds=build/gds/$*.gds -rd png=build/pictures/$*.png
	mv build/pictures/$*.png $@

# Conductance study and the block against it, written to doc/results and not run in CI. Every
# tool is looked for first, so that a tool missing for study.tcl does not leave block.md rewritten.
analysis: cells
	@for tool in signoff ngspice gnuplot git; do command -v $$tool > /dev/null \
		|| { echo "make analysis needs $$tool on PATH, and it is missing" >&2; exit 2; }; done
	tclsh analysis/block.tcl
	tclsh analysis/study.tcl

# 1x rejection over the mismatch samples of the rej1x row, written to doc/results and not run in
# CI. REUSE=1 writes the report and histogram again from the samples the last whole run kept.
# The studies run in build/analysis and build/rejection, so both can run at once.
rejection: cells
	tclsh analysis/rejection_study.tcl $(if $(REUSE),--reuse)

# Input 1 dB compression at every corner by the sweep and by the sign-off's search, its plot, and
# the point read again from a conversion run at tt, written to doc/results and not run in CI. It
# runs in build/compression.
compression: cells
	tclsh analysis/compression_study.tcl

# Conversion loss, duty of each gate and supply current against LO power at every corner, the knee
# read again from the drive testbench, and the ideal drive of least loss at ss_1v10, written to
# doc/results and not run in CI. It runs in build/losweep.
losweep: cells
	tclsh analysis/losweep_study.tcl

# The idler testbench at tt, each case's loss and the currents at the RF port, and the same
# terminations in the conductance analysis, written to doc/results and not run in CI. It runs in
# build/idler.
idler: cells
	tclsh analysis/idler_study.tcl

endif
