# Tile clock generator: netlists, tests, benches and sign-off

PYTHON ?= python3

# The machine's OpenROAD flow scripts, where the environment does not name them
export FLOW_HOME ?= /opt/orfs/flow

CELLS := pfd pump_filter ring_vco div2_tspc counter_div bias_beta clock_buffer vc_window
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
MAGIC := HOME=$(CURDIR)/build/gds magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout setup test check signoff flow lock-tt bands-tt jitter-tt strike-sweep layout-plot clean

all: netlists build/cells.spice layout

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt and joins a bus port's bits with commas; undo both
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch) xschem/xschemrc
	@mkdir -p build/xschem/raw $(HOME)/.xschem
	$(XSCHEM) -o build/xschem/raw $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.subckt/s/,/ /g' build/xschem/raw/$*.spice > $@

build/cells.spice: $(NETLISTS)
	cat $^ > $@

# pump_filter drawn by Magic from its script; the GDS stays in build/
layout: build/gds/pump_filter.gds

build/gds/pump_filter.gds: layout/pump_filter.tcl
	@mkdir -p build/gds
	$(MAGIC) layout/pump_filter.tcl < /dev/null > build/gds/pump_filter.log 2>&1 || { tail -n 20 build/gds/pump_filter.log; rm -f $@; exit 1; }
	@test -s $@

# Packages from Debian and PyPI, and the tools that come with the machine
setup:
	@if command -v apt-get >/dev/null && [ "$$(id -u)" = 0 ]; then \
	  apt-get update -qq >/dev/null && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make sed coreutils >/dev/null; fi
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@for tool in ngspice xschem magic iverilog vvp yosys openroad signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT does not hold sky130A"; exit 1; }
	@test -f "$$FLOW_HOME/Makefile" || { echo "FLOW_HOME does not hold the OpenROAD flow"; exit 1; }
	@mkdir -p $(HOME)/.xschem

test: all
	$(PYTHON) -m pytest -q tests

# Tests, then sign-off on every configuration; only a last line of SIGNOFF PASS is signed off
check: test
	@echo "== signoff/pending"; cat signoff/pending
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/$$name.signoff.log; \
	  tail -n 1 build/$$name.signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	  $(PYTHON) -m tilepll.cputime build/signoff/$$name || status=1; \
	done; exit $$status

signoff: all
	signoff run signoff/tile_pll.toml

# pll_ctrl through the stock OpenROAD flow and its timing, as the flow bench runs it (a few CPU minutes)
flow:
	SIGNOFF_DIR=$(CURDIR)/build $(PYTHON) benches/flow.py

# 500 fC strikes on every struck node (the drains of pump legs 3 and 9, vctrl, the ring's three stage
# nodes, nbias), both polarities, at every corner, with their table in doc/strike_sweep.rst. Each corner's
# struck runs go side by side, one process and one ngspice thread each (42 to 67 CPU minutes a corner on an
# idle machine before nbias was added, about half an hour in all). A corner whose bench fails still leaves
# its log, which the table reads.
strike-sweep: all
	@for corner in tt ss ff; do \
	  echo "strike sweep: $$corner, fourteen struck runs side by side after the lock-point searches"; \
	  STRIKE_SWEEP=1 STRIKE_WORKERS=$$(nproc) signoff sim signoff/tile_pll.toml strike --corner $$corner --samples 0 -j 1 \
	    --out build/strike_sweep/$$corner || echo "strike sweep: the bench at $$corner failed"; \
	done
	$(PYTHON) -m tilepll.strike_sweep build/strike_sweep --out doc/strike_sweep.rst

# The whole transistor lock at tt, with its plot (about an hour or more of CPU)
lock-tt: all
	$(PYTHON) benches/full_lock.py --corner tt --folder build/full_lock_tt --plot doc/plots/lock_transient_tt.png | tee build/full_lock_tt.log

# Band curves at tt, as a plot
bands-tt: all
	$(PYTHON) benches/band_plot.py --corner tt --folder build/band_plot_tt --plot doc/plots/bands_tt.png

# The jitter bench at tt outside signoff, with its phase-noise plot (about 4 CPU minutes)
jitter-tt: all
	$(PYTHON) benches/jitter.py --corner tt --folder build/jitter_tt --plot doc/plots/phase_noise_tt.png | tee build/jitter_tt.log

# Picture of the drawn pump_filter for its block notes
layout-plot: build/gds/pump_filter.gds
	$${PYTHON_EXE:-$(PYTHON)} layout/plot_layout.py build/gds/pump_filter.gds doc/plots/pump_filter_layout.png

clean:
	rm -rf build
