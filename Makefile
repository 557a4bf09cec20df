# ============================================================================
# Makefile   build, simulation and sign-off targets of Gintrig
# ============================================================================

CELLS    := gintrig_detector gintrig_driver gintrig_keeper gintrig_bfet
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/gintrig.toml
XSCHEMRC  = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

.PHONY: all netlists tools signoff-tool stress signoff test plots cputime clean

all: netlists

# ----------------------------------------------------------------------------
# Tool and kit checks
# ----------------------------------------------------------------------------

tools:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; it must point at the folder that holds sky130A" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "error: no sky130A kit under PDK_ROOT ($(PDK_ROOT))" >&2; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "error: the sky130A xschemrc is missing ($(XSCHEMRC))" >&2; exit 1; }
	@command -v xschem >/dev/null || { echo "error: xschem is not on PATH" >&2; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH" >&2; exit 1; }

signoff-tool:
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------

# xschem exits 10 on an unconnected pin, which stops make. It also needs a
# $HOME/.xschem folder, or some runs end with no netlist.
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch cells/%.sym | tools
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $<" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Simulation and sign-off
# ----------------------------------------------------------------------------

stress: netlists signoff-tool
	signoff sim $(CONFIG) stress_1a --corner tt

signoff: netlists signoff-tool
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

plots: netlists
	$(PYTHON) tools/plot_stress.py --corner tt --out doc/stress_1a_tt.png

cputime: netlists
	$(PYTHON) tools/bench_cputime.py --corner tt

clean:
	rm -rf build
