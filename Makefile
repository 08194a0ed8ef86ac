# tcoil_lna: benches, tests and sign-off
CONFIG := signoff/tcoil_lna.toml
CORNERS := tt ss_hot ss_cold ff_cold
TYPICAL_BENCHES := cd sp noise esd tran
RECORDS := doc/records

.PHONY: all sim test diode amp rppd_noise tables cases signoff plots clean layout layout_png

all: test

# typical-corner benches, one after another
sim:
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt | grep -v '^Not a sign-off' || exit 1; \
	done

# what CI runs
test:
	python3 -m pytest -q -rx tests
	signoff run $(CONFIG)

signoff:
	signoff run $(CONFIG)

# block benches, recorded at every corner
diode amp rppd_noise:
	@mkdir -p $(RECORDS)
	@{ echo "# $@ bench, schematic, made by 'make $@' on $$(date -u +%F)"; \
	  for corner in $(CORNERS); do signoff sim $(CONFIG) $@ --corner $$corner | grep -v '^Not a sign-off'; done; \
	} | tee $(RECORDS)/$@.txt

# g_m/I_D tables of the kit's devices
tables:
	python3 -m tcoil_lna.gmid

# ngspice outputs that the measurement tests read
cases:
	tests/cases/generate.sh

clean:
	rm -rf build

# datasheet plots from the last sign-off run
plots:
	python3 -m tcoil_lna.plots doc

# drawn core and its picture for the datasheet
layout:
	python3 layout/lna_core.py

layout_png: layout
	python3 layout/render.py doc/lna_core.png
