# tcoil_lna: benches, tests and sign-off
SHELL := bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:
# drawings and netlists that later targets read stay, though pattern rules made them
.SECONDARY:

CONFIG := signoff/tcoil_lna.toml
CORNERS := tt ss_hot ss_cold ff_cold
TYPICAL_BENCHES := cd sp noise esd tran
RECORDS := doc/records

CROSSINGS := ss_cold ff_hot_low ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES := diode cd tran enable
# a single 1 nH ground wire, with the small-signal benches
GROUND_CROSSINGS := ff_cold_gnd1n,ss_hot_gnd1n
comma := ,
empty :=
space := $(empty) $(empty)

PACKAGES := build/packages.stamp
GDS := build/gds/lna_core.gds
MERGED := build/merged/lna_core.spice
# drawn blocks other than lna_core, each with its script layout/NAME.py and configuration signoff/NAME.toml
BLOCKS := sf_buffer bias_cgm decap
BLOCK_EXTRACTED := $(BLOCKS:%=build/extracted/%.spice)
BLOCK_GDS := $(BLOCKS:%=build/gds/%.gds)
CORE_SCHEMATICS := $(addprefix spice/,lna_core.spice esd_diodes.spice rail_clamp.spice lna_amp.spice)

# signoff sim exits with 1 for a missed row as well as for a failed run. Rows miss while the
# circuits change, so we let a 1 through when a row was missed and every row was measured.
# A crash or a missing netlist leaves its rows not measured, and a bench without rows prints
# no row at all, so both still fail.
SIMULATE = simulate() { \
	local output status=0; \
	output=$$(signoff sim "$$@" 2>&1) || status=$$?; \
	sed '/^Not a sign-off/d' <<< "$$output"; \
	if [ $$status -eq 1 ] && grep -q '^row [^ ,]*, missed' <<< "$$output" \
		&& ! grep -q '^row [^ ,]*, not measured' <<< "$$output"; then status=0; fi; \
	[ $$status -eq 0 ] || echo "signoff sim $$* exited with $$status"; \
	return $$status; \
}

# The five configurations run side by side, each in its own build/signoff/NAME, and each log is
# printed as its run ends. The IP takes most of the cores; of the blocks only lna_core, with its
# LVS and layout fault, runs for long.
CORES := $(shell nproc)
SIGNOFF_CORES := tcoil_lna:$(CORES) lna_core:2 sf_buffer:1 bias_cgm:1 decap:1
SIGNOFF_RUNS = mkdir -p build/logs; declare -A runs; \
	for entry in $(SIGNOFF_CORES); do \
		name=$${entry%%:*}; \
		signoff run signoff/$$name.toml -j $${entry\#\#*:} > build/logs/signoff.$$name.log 2>&1 & \
		runs[$$!]=$$name; \
	done; \
	status=0; \
	while [ $${\#runs[@]} -gt 0 ]; do \
		finished=; wait -n -p finished $${!runs[@]} || status=1; \
		echo "== signoff run signoff/$${runs[$$finished]}.toml"; \
		cat build/logs/signoff.$${runs[$$finished]}.log; \
		unset "runs[$$finished]"; \
	done; \
	exit $$status

.PHONY: all sim test model diode amp rppd_noise crossings compression tables cases signoff plots clean layout extract layout_png

all: test

# Python packages
$(PACKAGES): requirements.txt
	@mkdir -p build
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# typical-corner benches side by side, a run folder each, behind one extraction of each block
sim: | $(PACKAGES)
	$(MAKE) -j$(CORES) extract
	@$(SIMULATE); simulate $(CONFIG) $(TYPICAL_BENCHES) --corner tt -j $(words $(TYPICAL_BENCHES))

# the Verilog-A model, compiled from source
model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	@mkdir -p build/model
	openvaf model/lna.va -o $@

# what CI runs
test: | $(PACKAGES)
	$(MAKE) -j$(CORES) extract model
	python3 -m pytest -q -rx tests
	@$(SIGNOFF_RUNS)

signoff: | $(PACKAGES)
	$(MAKE) -j$(CORES) extract model
	@$(SIGNOFF_RUNS)

# block benches, recorded at every corner; amp also at both ends of the supply range
# The diode bench holds lna_core, so it runs on the extraction. amp reads its devices by their
# schematic names, so it runs on the schematics; rppd_noise holds no block.
diode: extract

diode rppd_noise:
	@mkdir -p $(RECORDS)
	@$(SIMULATE); \
	{ echo "# $@ bench, lna_core extracted where the bench holds it, made by 'make $@' on $$(date -u +%F)"; \
	  for corner in $(CORNERS); do simulate $(CONFIG) $@ --corner $$corner || exit 1; done; \
	} | tee $(RECORDS)/$@.txt

amp:
	@mkdir -p $(RECORDS)
	@$(SIMULATE); \
	{ echo "# $@ bench, schematic, made by 'make $@' on $$(date -u +%F)"; \
	  for corner in $(CORNERS); do \
		simulate $(CONFIG) $@ --schematic --corner $$corner || exit 1; \
		simulate $(CONFIG) $@ --schematic --corner $$corner --at vdd=1.08,1.32 || exit 1; \
	  done; \
	} | tee $(RECORDS)/$@.txt

# each block's shortest bench at the crossings of the ranges, failures recorded too
# Every crossing is run before a failed one fails the target, so the record is complete. The amp
# bench runs on the schematics, as in make amp.
crossings: extract
	@mkdir -p $(RECORDS)
	@$(SIMULATE); \
	{ echo "# crossing corners, every block extracted but in the amp bench, made by 'make crossings' on $$(date -u +%F)"; \
	  failed=0; \
	  simulate crossings/tcoil_lna.toml $(CROSSING_BENCHES) --corner $(subst $(space),$(comma),$(CROSSINGS)) \
		--samples 0 -j $(CORES) || failed=1; \
	  simulate crossings/tcoil_lna.toml amp --schematic --corner $(subst $(space),$(comma),$(CROSSINGS)) \
		-j $(CORES) || failed=1; \
	  simulate crossings/tcoil_lna.toml sp noise --corner $(GROUND_CROSSINGS) --samples 0 -j 4 || failed=1; \
	  exit $$failed; \
	} | tee $(RECORDS)/crossings.txt

# gain against input power at 2.4 GHz, transistors, at the corner of least headroom
# The two corners run side by side, since each takes about an hour on the extracted IP.
compression: extract
	@mkdir -p $(RECORDS)
	@$(SIMULATE); \
	{ echo "# compression bench, every block extracted, made by 'make compression' on $$(date -u +%F)"; \
	  simulate $(CONFIG) $@ --corner tt,ss_cold -j 2 || exit 1; \
	  for corner in tt ss_cold; do \
		grep '^step' build/signoff/tcoil_lna.sim.$@/spec/$@/$$corner/run.log | sed "s/^/$$corner /"; \
	  done; \
	} | tee $(RECORDS)/$@.txt

# g_m/I_D tables of the kit's devices
tables: | $(PACKAGES)
	python3 -m tcoil_lna.gmid

# ngspice outputs that the measurement tests read
cases:
	tests/cases/generate.sh

clean:
	rm -rf build

# datasheet plots from the last sign-off run, and the pictures of the drawn blocks
plots: layout_png
	python3 -m tcoil_lna.plots doc

# drawn core and its picture for the datasheet
# make layout always redraws, as the clamp-gate fault's build expects; the GDS file is redrawn
# only when its script is newer.
layout: | $(PACKAGES)
	python3 layout/lna_core.py

$(GDS): layout/lna_core.py layout/draw.py | $(PACKAGES)
	python3 layout/lna_core.py

# the other drawn blocks
build/gds/%.gds: layout/%.py layout/draw.py | $(PACKAGES)
	python3 layout/$*.py

build/extracted/%.spice: build/gds/%.gds spice/%.spice signoff/%.toml signoff/blocks.limits.toml
	signoff extract signoff/$*.toml

# Magic extracts no isolbox, so a block that holds one is simulated from Magic's netlist of its
# schematic without the boxes, with each box added as drawn once the GDS shows it tied and filled
# as the schematic says. The block's configuration names that netlist as its extracted one.
ISOLATED := sf_buffer bias_cgm

build/isolbox/%.spice: build/gds/%.gds spice/%.spice layout/isolbox.py signoff/blocks.limits.toml
	python3 layout/isolbox.py split $*
	signoff extract build/isolbox/$*.toml --to build/isolbox/magic
	python3 layout/isolbox.py join $*

$(ISOLATED:%=build/extracted/%.spice): build/extracted/%.spice: build/isolbox/%.spice

# the netlists that the IP's rows simulate
# The schematics are prerequisites because signoff extract runs LVS against them first.
extract: $(MERGED) $(BLOCK_EXTRACTED) $(BLOCK_GDS)

build/extracted/lna_core.spice: $(GDS) $(CORE_SCHEMATICS) signoff/lna_core.toml signoff/lna_core.limits.toml
	signoff extract signoff/lna_core.toml

$(MERGED): build/extracted/lna_core.spice layout/merge_esd.py
	python3 layout/merge_esd.py build/extracted/lna_core.spice $@

layout_png: $(GDS) $(BLOCK_GDS)
	python3 layout/render.py $(GDS) doc/lna_core.png
	for block in $(BLOCKS); do python3 layout/render.py build/gds/$$block.gds doc/$$block.png 800; done
