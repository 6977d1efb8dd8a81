# HERON build, simulation and sign-off

SIGNOFF ?= signoff
CONFIG  := signoff/heron.toml
IVERILOG ?= iverilog

RTL := rtl/heron_ctrl.sv

.PHONY: all rtl sim test signoff pending crossings clean

all: rtl

rtl: build/heron_ctrl

build/heron_ctrl: $(RTL)
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ $(RTL)

# typical event train with the count read-out
sim: all
	$(SIGNOFF) sim $(CONFIG) channel_full --corner tt

signoff: all
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

PYTHON ?= python3

test: all
	$(PYTHON) -m pytest -q tests
	@$(MAKE) --no-print-directory pending
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec
