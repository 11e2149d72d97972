# birail: models, chain at typical, and the whole sign-off

VA := $(PDK_ROOT)/ihp-sg13g2/libs.tech/verilog-a
OSDI := build/osdi
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/birail.toml

.PHONY: all osdi chain check test signoff pending venv divider clean

all: osdi chain

# the kit's Verilog-A, compiled for any x86-64 (never for the build host's own CPU)
osdi: $(OSDI)/psp103.osdi $(OSDI)/r3_cmc.osdi

$(OSDI)/psp103.osdi: $(VA)/psp103/psp103.va
	mkdir -p $(OSDI)
	openvaf -D__NGSPICE__ --target_cpu generic -o $@ $<

$(OSDI)/r3_cmc.osdi: $(VA)/r3_cmc/r3_cmc.va
	mkdir -p $(OSDI)
	openvaf -D__NGSPICE__ --target_cpu generic -o $@ $<

chain:
	signoff sim $(CONFIG) chain --corner tt

divider:
	python3 cells/gen_divider.py

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet pytest

test: venv
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending, every figure not met and every part not built:"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'

check: osdi test pending signoff

clean:
	rm -rf build
