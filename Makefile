# tcoil_lna: benches, tests and sign-off
CONFIG := signoff/tcoil_lna.toml
CORNERS := tt ss_hot ss_cold ff_cold
TYPICAL_BENCHES := cd sp noise esd tran
RECORDS := doc/records

CROSSINGS := ss_cold ff_hot_low ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES := diode cd amp tran

.PHONY: all sim test model diode amp rppd_noise crossings compression tables cases signoff plots clean layout extract layout_png

all: test

# typical-corner benches, one after another
sim:
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt | grep -v '^Not a sign-off' || exit 1; \
	done

# the Verilog-A model, compiled from source
model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	@mkdir -p build/model
	openvaf model/lna.va -o $@

# what CI runs
test: extract model
	python3 -m pytest -q -rx tests
	signoff run signoff/lna_core.toml
	signoff run $(CONFIG)

signoff: extract model
	signoff run signoff/lna_core.toml
	signoff run $(CONFIG)

# block benches, recorded at every corner; amp also at both ends of the supply range
diode rppd_noise:
	@mkdir -p $(RECORDS)
	@{ echo "# $@ bench, schematic, made by 'make $@' on $$(date -u +%F)"; \
	  for corner in $(CORNERS); do signoff sim $(CONFIG) $@ --corner $$corner | grep -v '^Not a sign-off'; done; \
	} | tee $(RECORDS)/$@.txt

amp:
	@mkdir -p $(RECORDS)
	@{ echo "# $@ bench, schematic, made by 'make $@' on $$(date -u +%F)"; \
	  for corner in $(CORNERS); do \
		signoff sim $(CONFIG) $@ --corner $$corner | grep -v '^Not a sign-off'; \
		signoff sim $(CONFIG) $@ --corner $$corner --at vdd=1.08,1.32 | grep -v '^Not a sign-off'; \
	  done; \
	} | tee $(RECORDS)/$@.txt

# each block's shortest bench at the crossings of the ranges, failures recorded too
crossings:
	@mkdir -p $(RECORDS)
	@{ echo "# crossing corners, schematic, made by 'make crossings' on $$(date -u +%F)"; \
	  for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
		output=$$(signoff sim crossings/tcoil_lna.toml $$bench --corner $$corner --samples 0 2>&1); status=$$?; \
		echo "$$output" | grep -v '^Not a sign-off'; \
		[ $$status -eq 0 ] || echo "$$bench $$corner: signoff sim exited with $$status"; \
	  done; done; \
	} | tee $(RECORDS)/crossings.txt

# gain against input power at 2.4 GHz, transistors, at the corner of least headroom
compression:
	@mkdir -p $(RECORDS)
	@{ echo "# compression bench, schematic, made by 'make compression' on $$(date -u +%F)"; \
	  for corner in tt ss_cold; do \
		signoff sim $(CONFIG) $@ --corner $$corner | grep -v '^Not a sign-off'; \
		grep '^step' build/signoff/tcoil_lna.sim.$@/spec/$@/$$corner/run.log | sed "s/^/$$corner /"; \
	  done; \
	} | tee $(RECORDS)/$@.txt

# g_m/I_D tables of the kit's devices
tables:
	python3 -m tcoil_lna.gmid

# ngspice outputs that the measurement tests read
cases:
	tests/cases/generate.sh

clean:
	rm -rf build

# datasheet plots from the last sign-off run, and the picture of the core
plots: layout_png
	python3 -m tcoil_lna.plots doc

# drawn core and its picture for the datasheet
layout:
	python3 layout/lna_core.py

# the netlist that the IP's rows simulate
extract: layout
	signoff extract signoff/lna_core.toml
	python3 layout/merge_esd.py build/extracted/lna_core.spice build/merged/lna_core.spice

layout_png: layout
	python3 layout/render.py doc/lna_core.png
