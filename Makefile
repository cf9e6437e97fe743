# =============================================================================
# Makefile             atilt-quad build, tests and sign-off
# =============================================================================
SHELL   := bash
PYTHON  ?= python3
CELLS   := bias pfd cp lpf ring dtrim div2 psel former div8 obuf qsense
NETLIST := build/netlist

.PHONY: all netlist test lock clean

all: netlist

# -----------------------------------------------------------------------------
# Netlists from the xschem leaf cells
# -----------------------------------------------------------------------------
netlist: $(CELLS:%=$(NETLIST)/%.spice)

$(NETLIST)/%.spice: xschem/%.sch xschem/xschemrc tools/netlist.sh
	tools/netlist.sh $< $@

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Main job: typical lock runs at N = 16 and 20, and the lock-transient plot
# -----------------------------------------------------------------------------
lock: netlist
	signoff sim signoff/atilt_quad.toml lock --corner tt -j 2 --out build/lock
	$(PYTHON) tools/lockplot.py build/lock doc/img/lock_transient.png

# -----------------------------------------------------------------------------
# Tests, then sign-off whole on each configuration
# -----------------------------------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlist
	$(PYTHON) -m pytest -q tests
	@echo "---- signoff/pending: items not met or not built yet ----"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "---- signoff run $$config ----"; \
	  signoff run $$config -j $$(nproc) || exit 1; \
	done

# -----------------------------------------------------------------------------
# Ring and bias
# -----------------------------------------------------------------------------

# -----------------------------------------------------------------------------
# Quadrature path
# -----------------------------------------------------------------------------

# -----------------------------------------------------------------------------
# Divider chain
# -----------------------------------------------------------------------------

# -----------------------------------------------------------------------------
# Phase-domain model and transistor loop
# -----------------------------------------------------------------------------

# -----------------------------------------------------------------------------
# Control logic
# -----------------------------------------------------------------------------
