# birail: models, layouts, chain at typical, the whole sign-off, and the datasheet plots

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
VA := $(KIT)/libs.tech/verilog-a
KIT_OSDI := $(KIT)/libs.tech/ngspice/osdi
OSDI := build/osdi
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := signoff/birail.toml signoff/macro.toml signoff/detector.toml signoff/comparator.toml \
	signoff/reference.toml signoff/divider.toml signoff/deglitch.toml signoff/output.toml
KLAYOUT := KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz
BLOCKS := detector reference divider comparator deglitch output
BLOCK_GDS := $(BLOCKS:%=build/gds/birail_%.gds)
GDS := $(BLOCK_GDS) build/gds/birail.gds
PNG := $(BLOCKS:%=doc/layout-%.png) doc/layout-birail.png
PLOTS := build/plots
PLOT_CORNERS := tt slow fast
PLOT_TEMPS := 0,27,70
SIM := signoff sim signoff/birail.toml
CORNER_VDD := python3 -c 'import sys, tomllib; corners = tomllib.load(open("signoff/birail.limits.toml", "rb"))["corner"]; print(next(c["vdd"] for c in corners if c["name"] == sys.argv[1]))'

.PHONY: all osdi gds lef png chain check test latchup signoff pending crossings trim venv divider clean \
	plots plot-chain plot-hysteresis plot-quiescent plot-model plot-trim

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

# The kit's PCell library writes its preprocessed bondpad code to a fixed name in the temp folder
# and removes it once loaded, so KLayout runs at once (the planted faults' builds) each get their own.
build/gds/birail_%.gds: layout/%.py layout/draw.py
	mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -r $< -rd out=$@

# the top level reads the blocks' GDS files from its own folder
build/gds/birail.gds: layout/birail.py layout/draw.py $(BLOCK_GDS)
	mkdir -p build/tmp/birail
	TMPDIR=$(CURDIR)/build/tmp/birail $(KLAYOUT) -r $< -rd out=$@

# LEF abstract of the macro, by Magic
lef: build/lef/birail.lef

build/lef/birail.lef: build/gds/birail.gds layout/lef.tcl
	mkdir -p build/lef
	cd build/lef && magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc \
	  $(CURDIR)/layout/lef.tcl $(CURDIR)/build/gds/birail.gds birail.lef > lef.log
	grep -q "^END LIBRARY" $@

png: $(PNG)

doc/layout-%.png: build/gds/birail_%.gds layout/plot.py
	mkdir -p build/tmp/png-$*
	TMPDIR=$(CURDIR)/build/tmp/png-$* $(KLAYOUT) -r layout/plot.py -rd gds=$< -rd out=$@

doc/layout-birail.png: build/gds/birail.gds layout/plot.py
	mkdir -p build/tmp/png-birail
	TMPDIR=$(CURDIR)/build/tmp/png-birail $(KLAYOUT) -r layout/plot.py -rd gds=$< -rd out=$@

latchup: $(GDS)
	$(PYTHON) layout/latchup.py $(GDS)

chain:
	signoff sim signoff/birail.toml chain --corner tt

# datasheet plots, each from fresh runs under build/plots
plots: png plot-chain plot-hysteresis plot-quiescent plot-model plot-trim

plot-chain: venv gds
	rm -rf $(PLOTS)/chain
	$(SIM) chain --corner tt --out $(PLOTS)/chain
	$(PYTHON) doc/plots/chain.py $(PLOTS)/chain/spec/chain/tt doc/plot-chain.png

# Each corner's own supply goes in with the temperatures, because the hysteresis row held at
# 1.08 V would otherwise add a second set of runs at tt and fast.
plot-hysteresis: venv gds
	for corner in $(PLOT_CORNERS); do \
	  vdd=$$($(CORNER_VDD) $$corner) && rm -rf $(PLOTS)/hysteresis-$$corner && \
	  $(SIM) hysteresis --corner $$corner --at vdd=$$vdd --at temp=$(PLOT_TEMPS) --out $(PLOTS)/hysteresis-$$corner || exit 1; \
	done
	$(PYTHON) doc/plots/hysteresis.py $(PLOT_CORNERS:%=$(PLOTS)/hysteresis-%) doc/plot-hysteresis.png

plot-quiescent: venv gds
	for corner in $(PLOT_CORNERS); do \
	  rm -rf $(PLOTS)/quiescent-$$corner && \
	  $(SIM) quiescent --corner $$corner --at temp=$(PLOT_TEMPS) --out $(PLOTS)/quiescent-$$corner || exit 1; \
	done
	$(PYTHON) doc/plots/quiescent.py $(PLOT_CORNERS:%=$(PLOTS)/quiescent-%) doc/plot-quiescent.png

plot-model: venv gds
	for corner in $(PLOT_CORNERS); do \
	  rm -rf $(PLOTS)/model-$$corner && \
	  $(SIM) model --corner $$corner --out $(PLOTS)/model-$$corner || exit 1; \
	done
	$(PYTHON) doc/plots/model.py $(foreach corner,$(PLOT_CORNERS),$(PLOTS)/model-$(corner)/spec/model/$(corner)/model.csv) doc/plot-model.png

# reads the table that make trim leaves, since a trim run takes far longer than the plots
plot-trim: venv
	$(PYTHON) doc/plots/trim.py build/trim/trim.csv doc/plot-trim.png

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
	$(PYTHON) -m pip install --quiet pytest klayout matplotlib

test: venv gds
	$(PYTHON) -m pytest -q tests

# each configuration's wall and CPU time, its children's included; every one runs, and any failure fails
signoff: gds lef
	status=0; \
	for config in $(CONFIGS); do \
	  /usr/bin/time -f "$$config: %e s wall, %U s user, %S s system" signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending, every figure not met and every part not built:"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'

check: osdi gds lef test latchup pending signoff

clean:
	rm -rf build
