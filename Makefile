# birail: models, layouts, chain at typical, and the whole sign-off

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
VA := $(KIT)/libs.tech/verilog-a
KIT_OSDI := $(KIT)/libs.tech/ngspice/osdi
OSDI := build/osdi
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := signoff/birail.toml signoff/detector.toml signoff/comparator.toml
KLAYOUT := KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz
GDS := build/gds/birail_detector.gds build/gds/birail_comparator.gds
PNG := doc/layout-detector.png doc/layout-comparator.png

.PHONY: all osdi gds png chain check test latchup signoff pending crossings trim venv divider clean

all: osdi gds chain

# the kit's Verilog-A, compiled for any x86-64 (never for the build host's own CPU)
osdi: $(OSDI)/psp103.osdi $(OSDI)/r3_cmc.osdi

$(OSDI)/psp103.osdi: $(VA)/psp103/psp103.va
	mkdir -p $(OSDI)
	openvaf -D__NGSPICE__ --target_cpu generic -o $@ $<
	cmp $@ $(KIT_OSDI)/psp103.osdi

$(OSDI)/r3_cmc.osdi: $(VA)/r3_cmc/r3_cmc.va
	mkdir -p $(OSDI)
	openvaf -D__NGSPICE__ --target_cpu generic -o $@ $<
	cmp $@ $(KIT_OSDI)/r3_cmc.osdi

# drawn blocks
gds: $(GDS)

build/gds/birail_%.gds: layout/%.py
	mkdir -p build/gds
	$(KLAYOUT) -r $< -rd out=$@

png: $(PNG)

doc/layout-%.png: build/gds/birail_%.gds layout/plot.py
	$(KLAYOUT) -r layout/plot.py -rd gds=$< -rd out=$@

latchup: $(GDS)
	$(PYTHON) layout/latchup.py $(GDS)

chain:
	signoff sim signoff/birail.toml chain --corner tt

crossings:
	python3 benches/crossings.py

# 40 mismatch dies a corner, trimmed as on the tester; table and summary in build/trim
trim: osdi gds
	python3 model/make_trim.py

divider:
	python3 cells/gen_divider.py

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet pytest klayout

test: venv gds
	$(PYTHON) -m pytest -q tests

signoff: gds
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending, every figure not met and every part not built:"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'

check: osdi gds test latchup pending signoff

clean:
	rm -rf build
