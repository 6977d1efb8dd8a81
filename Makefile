# HERON build, simulation and sign-off

SIGNOFF ?= signoff
CONFIG  := signoff/heron.toml
CONFIGS := signoff/heron.toml signoff/core.toml
IVERILOG ?= iverilog
PYTHON ?= python3

RTL := rtl/heron_ctrl.sv

.PHONY: all rtl sim pileup loop-shift rate powerup plots crossings test signoff pending clean layout flow

all: rtl layout

rtl: build/heron_ctrl

build/heron_ctrl: $(RTL)
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ $(RTL)

# typical event train with the count read-out
sim: all
	$(SIGNOFF) sim $(CONFIG) channel_full --corner tt
	@grep -h "HIT edge" build/signoff/heron.sim.channel_full/spec/channel_full/tt/main.log

# pile-up sweep, the second event stepped by 1 ns around the first crossing
pileup: all
	$(SIGNOFF) sim $(CONFIG) pileup --corner tt
	@grep -h "^offset" build/signoff/heron.sim.pileup/spec/pileup/tt/main.log

# ZREF loop shift under 130 k events at 100 k/s and after a 2 M-electron overload
loop-shift: all
	$(SIGNOFF) sim $(CONFIG) loop_train loop_overload --corner tt --out build/loop-shift
	@grep -h "^event\|shift_mv\|shift_ns\|lp_out_max" build/loop-shift/spec/loop_train/tt/run.log \
	  build/loop-shift/spec/loop_overload/tt/run.log

# regular and random 100 k/s trains with 10 nA of leakage, and ZREF over 200 us after a reset
rate: all
	$(SIGNOFF) sim $(CONFIG) rate_train --corner tt --at part=0,1 -j 2 --out build/rate/train
	$(SIGNOFF) sim $(CONFIG) startup_settle --corner tt --out build/rate/settle
	@grep -rh "^train\|^settle\|_ns = \|_mv = \|^errors" --include=run.log build/rate

# ZREF against the SHOUT baseline for 200 us after a power-up from 0 V, at the three corners
powerup: all
	$(SIGNOFF) sim $(CONFIG) powerup_settle --corner tt,ss_cold,ff_hot -j 3 --out build/powerup
	@grep -H "^zref_\|^settle\|^sequence\|^errors" build/powerup/spec/powerup_settle/*/run.log

# datasheet plots in doc/, from benches run at tt into build/plots and the drawn core
plots: all
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib numpy scipy klayout
	SIGNOFF="$(SIGNOFF)" IVERILOG="$(IVERILOG)" $(PYTHON) doc/plots.py

# short benches of every block at the crossing corners, outside CI
CROSSINGS := ss_hot ff_cold ff_hot_low_supply ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES := stability zref_loop threshold zc_offset gain enc jitter walk channel_edges startup \
  supply_step rate_charge history_shift startup_zref powerup_walk
JOBS ?= 8

crossings: all
	@rm -rf build/crossings && mkdir -p build/crossings
	@status=0; printf '%s\n' $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(bench):$(corner))) | \
	  xargs -P $(JOBS) -I{} sh -c 'bench=$${1%%:*}; corner=$${1##*:}; \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	    --out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.log 2>&1' _ {} || status=$$?; \
	  grep -h "^row" build/crossings/*.log | sort; \
	  grep -h "^zc_offset" build/crossings/*.log; \
	  exit $$status

# drawn core
MAGIC ?= magic
layout: build/gds/core.gds

build/gds/core.gds: layout/core.tcl
	@mkdir -p build/gds
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl \
	  < /dev/null > build/gds/core.log 2>&1 || true
	@grep -E "magic drc|strap clashes|riser fields" build/gds/core.log || true
	@grep -q "^layout clean" build/gds/core.log || { rm -f $@; echo "layout failed, see build/gds/core.log"; exit 1; }

# heron_ctrl routed by the stock OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) flow/run.py build/flow

# every configuration, each run whole even when one before it fails
signoff: all
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: all
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy scipy
	$(PYTHON) -m pytest -q tests
	@$(MAKE) --no-print-directory pending
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build spec
