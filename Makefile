# ============================================================================
# Makefile   build, simulation and sign-off targets of Gintrig
# ============================================================================

CELLS    := gintrig_detector gintrig_driver gintrig_keeper gintrig_bfet \
            gintrig5v_detector gintrig5v_driver gintrig5v_keeper gintrig5v_bfet \
            gintrig_pad
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUT_CELLS := gintrig_driver gintrig_keeper gintrig_bfet gintrig_detector gintrig
LAYOUT_SCRIPTS := layout/gintrig_core.tcl layout/gintrig_detector.tcl layout/gintrig_macro.tcl
LAYOUTS  := $(LAYOUT_CELLS:%=build/layout/%.mag)
CORE5V   := build/layout5v/gintrig5v_bfet.mag build/layout5v/gintrig5v_driver.mag build/layout5v/gintrig5v_keeper.mag
DET5V    := build/layout5v/gintrig5v_detector.mag
MACRO5V  := build/layout5v/gintrig5v.mag
PAD      := build/layout_pad/gintrig_pad.mag
PAD_EXTRACTED := build/layout_pad/gintrig_pad_extracted.spice
CONFIG   := signoff/gintrig.toml
CONFIG5V := signoff/gintrig5v.toml
CROSSINGS := crossings/gintrig_crossings.toml
BENCHES  := stress_1a stress_2a ramp_fast ramp_slow step standby
CROSSING_CORNERS := ss_cold_high ff_cold_low ff_hot_low ss_hot_high
CROSSING_BENCHES := $(BENCHES) block_detector block_macro powered negative_1a hbm_2kv \
                    pad_ps_1a pad_ns_1a pad_pd_1a pad_nd_1a
XSCHEMRC  = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SHELL    := /bin/bash

# Python packages go into a virtual environment under build/, because a
# system Python marked as externally managed refuses pip. Its bin folder
# leads PATH, so the model bench that signoff starts as python3 finds them.
VENV     := build/venv
PACKAGES := pytest numpy klayout pyslang matplotlib
PYTHON   := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

MODEL_RUN := build/model/run
STRESS_PLOTS := doc/stress_1a_tt.png doc/stress_1a_ss_hot.png doc/stress_1a_ss_cold.png doc/stress_2a_ss_hot.png
MODE_PLOTS   := doc/powered_ss_cold.png doc/hbm_2kv_ss_cold.png doc/vftlp_1a_ss_cold.png
PLOTS5V      := doc/gintrig5v_stress_1a_ss_hot.png doc/ramp5v_release.png doc/gintrig5v_hbm_tail.png

.PHONY: all venv netlists layout layout5v layout-pad pad-extraction layout-png tools signoff-tool stress signoff signoff5v crossings test plots cputime clean \
        model-params map map-check hold ramp-firing ramp-plots model-plots datasheet-plots \
        risetime risetime-model tlp powered-study driver-window bfet-width detector-window crossings5v \
        pad-sizing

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

signoff-tool: venv
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH" >&2; exit 1; }

venv: $(VENV)/installed

$(VENV)/installed:
	@command -v python3 >/dev/null || { echo "error: python3 is not on PATH" >&2; exit 1; }
	@test -x $(VENV)/bin/python3 || python3 -m venv $(VENV) \
	  || { rm -rf $(VENV); echo "error: python3 -m venv failed; on Debian install python3-venv" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	@touch $@

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------

# xschem exits 10 on an unconnected pin, which stops make. It also needs a
# $HOME/.xschem folder, or some runs end with no netlist.
netlists: $(NETLISTS) layout layout5v layout-pad pad-extraction

build/xschem/%.spice: cells/%.sch cells/%.sym | tools
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $<" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# The scripts run in order in one folder, each in its own Magic, and each
# later one loads the cells that the earlier ones saved there.
layout: $(LAYOUTS)

$(LAYOUTS) &: $(LAYOUT_SCRIPTS) layout/gintrig_procs.tcl | tools
	@rm -rf build/layout
	$(call magic_script,build/layout,layout/gintrig_core.tcl,)
	$(call magic_script,build/layout,layout/gintrig_detector.tcl,)
	$(call magic_script,build/layout,layout/gintrig_macro.tcl,$(LAYOUTS))

# Run one layout script ($(2)) with Magic in the folder $(1), and check
# that it wrote the GDS of each cell in $(3).
define magic_script
	@command -v magic >/dev/null || { echo "error: magic is not on PATH" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "error: the sky130A magicrc is missing ($(MAGICRC))" >&2; exit 1; }
	@mkdir -p $(1)
	@log=$(1)/$$(basename $(2) .tcl).log; echo "magic $(2)"; \
	  (cd $(1) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$(2) </dev/null) >$$log 2>&1 \
	    || { cat $$log >&2; echo "error: Magic failed on $(2)" >&2; exit 1; }
	@for mag in $(3); do \
	  test -s $${mag%.mag}.gds || { cat $(1)/$$(basename $(2) .tcl).log >&2; echo "error: Magic wrote no layout for $$mag" >&2; exit 1; }; \
	done
endef

# Gintrig5v is drawn in a folder of its own. Each script writes only its
# own cells there, so the leaves can be redrawn one script at a time, and
# the macro script loads what the two leaf scripts saved.
layout5v: $(CORE5V) $(DET5V) $(MACRO5V)

$(CORE5V) &: layout/gintrig5v_core.tcl layout/gintrig5v_sizes.tcl layout/gintrig_procs.tcl | tools
	$(call magic_script,build/layout5v,layout/gintrig5v_core.tcl,$(CORE5V))

$(DET5V) &: layout/gintrig5v_detector.tcl layout/gintrig_procs.tcl | tools
	$(call magic_script,build/layout5v,layout/gintrig5v_detector.tcl,$(DET5V))

$(MACRO5V) &: layout/gintrig5v_macro.tcl layout/gintrig5v_sizes.tcl layout/gintrig_procs.tcl $(CORE5V) $(DET5V) | tools
	$(call magic_script,build/layout5v,layout/gintrig5v_macro.tcl,$(MACRO5V))

# The pad cell is drawn in a folder of its own by one script, which writes
# both diode subcells, the top cell and its LEF.
layout-pad: $(PAD)

$(PAD) build/layout_pad/gintrig_pad.lef &: layout/gintrig_pad.tcl layout/gintrig_pad_sizes.tcl layout/gintrig_procs.tcl | tools
	$(call magic_script,build/layout_pad,layout/gintrig_pad.tcl,$(PAD))

# The benches simulate Magic's extraction of the cell with rs_int=0 on each
# diode, as the schematic has it, because the kit's picoohm default stops a
# stress transient.
pad-extraction: $(PAD_EXTRACTED)

$(PAD_EXTRACTED): $(PAD) build/xschem/gintrig_pad.spice tools/pad_extraction.py layout/gintrig_pad_extraction.toml | signoff-tool
	signoff extract layout/gintrig_pad_extraction.toml gintrig_pad
	$(PYTHON) tools/pad_extraction.py --out $@

layout-png: venv layout layout5v layout-pad
	$(PYTHON) tools/plot_layout.py --out doc/gintrig_macro.png
	$(PYTHON) tools/plot_layout.py --cell gintrig5v --layout build/layout5v --out doc/gintrig5v_macro.png
	$(PYTHON) tools/plot_layout.py --cell gintrig_pad --layout build/layout_pad --out doc/gintrig_pad.png --width 1000

# ----------------------------------------------------------------------------
# Simulation and sign-off
# ----------------------------------------------------------------------------

stress: netlists signoff-tool
	signoff sim $(CONFIG) stress_1a --corner tt

signoff: netlists signoff-tool
	signoff run $(CONFIG)

signoff5v: netlists signoff-tool
	signoff run $(CONFIG5V)

# The r_array tests read the drawn macros, so they are drawn first.
test: venv layout layout5v layout-pad
	$(PYTHON) -m pytest -q tests

# Crossings run outside CI: the extracted macro by default, the schematic with
# VIEW=schematic. Each bench runs alone, so one that fails still leaves the rest.
crossings: netlists signoff-tool
	@mkdir -p build/crossings
	@set -o pipefail; status=0; { \
	  for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 $(if $(filter schematic,$(VIEW)),--schematic) || status=1; \
	  done; done; exit $$status; } 2>&1 | tee build/crossings/$(or $(VIEW),extracted).log

# The 5 V crossings run every bench but the model on the extracted macro, the
# schematic with VIEW=schematic, each run alone in a folder of its own.
CROSSING_BENCHES5V := $(BENCHES) powered negative_1a hbm_2kv hbm_4kv block_detector \
                      pad_ps_1a pad_ns_1a pad_pd_1a pad_nd_1a

crossings5v: netlists signoff-tool
	@mkdir -p build/crossings5v
	@set -o pipefail; status=0; { \
	  for bench in $(CROSSING_BENCHES5V); do \
	    for corner in $(CROSSING_CORNERS); do \
	      signoff sim crossings/gintrig5v_crossings.toml $$bench --corner $$corner --samples 0 \
	        $(if $(filter schematic,$(VIEW)),--schematic) --out build/crossings5v/$$bench.$$corner || status=1; \
	  done; done; exit $$status; } 2>&1 | tee build/crossings5v/$(or $(VIEW),extracted).log

# ----------------------------------------------------------------------------
# Datasheet plots and sweeps, outside CI
# ----------------------------------------------------------------------------

plots: $(STRESS_PLOTS) $(MODE_PLOTS) $(PLOTS5V)

doc/stress_1a_%.png: netlists signoff-tool
	$(PYTHON) tools/plot_stress.py --bench stress_1a --corner $*

doc/stress_2a_%.png: netlists signoff-tool
	$(PYTHON) tools/plot_stress.py --bench stress_2a --corner $*

doc/powered_%.png: netlists signoff-tool
	$(PYTHON) tools/plot_stress.py --bench powered --corner $*

doc/hbm_2kv_%.png: netlists signoff-tool
	$(PYTHON) tools/plot_stress.py --bench hbm_2kv --corner $*

doc/vftlp_1a_%.png: netlists signoff-tool
	$(PYTHON) tools/plot_stress.py --bench vftlp_1a --corner $*

doc/gintrig5v_stress_1a_%.png: netlists signoff-tool
	$(PYTHON) tools/plot_stress.py --config $(CONFIG5V) --bench stress_1a --corner $*

ramp-firing: netlists signoff-tool
	$(PYTHON) tools/ramp_firing.py

ramp-plots: netlists signoff-tool
	$(PYTHON) tools/plot_ramps.py

# Sizing variants of the leaves against the powered stress, on the schematic
powered-study: netlists signoff-tool
	$(PYTHON) tools/powered_study.py

# Driver and BFET widths of Gintrig5v against its rows, on the schematic
driver-window: netlists signoff-tool
	$(PYTHON) tools/driver_window.py --study driver

bfet-width: netlists signoff-tool
	$(PYTHON) tools/driver_window.py --study bfet

detector-window: netlists signoff-tool
	$(PYTHON) tools/driver_window.py --study detector

doc/ramp5v_release.png: driver-window
	$(PYTHON) tools/driver_window.py --plot $@

# the 2 kV tail at ss_cold with the first-cut and the drawn driver NMOS
doc/gintrig5v_hbm_tail.png: driver-window
	$(PYTHON) tools/plot_hbm_tail.py --out $@

# Stripe width and area of the pad diodes against pad_pd_1a, pad_ns_1a and
# the pad capacitance, in the sign-off's own decks
pad-sizing: netlists signoff-tool
	$(PYTHON) tools/pad_sizing.py

risetime: netlists signoff-tool
	$(PYTHON) tools/risetime_table.py

# the model fitted at every corner against the same sweep
risetime-model: model-params risetime
	$(PYTHON) model/risetime_model.py --parameters $(MODEL_RUN)/spec/model

tlp: netlists signoff-tool
	$(PYTHON) tools/tlp_curve.py

# The model bench at every corner, kept in a folder of its own for the map.
model-params: netlists signoff-tool
	signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --out $(MODEL_RUN) -j 4

map: model-params
	$(PYTHON) model/trigger_map.py --parameters $(MODEL_RUN)/spec/model

map-check: model-params
	$(PYTHON) model/map_check.py

# Transistor hold time on a 1 us flat top, against the model bench's hold_time_ns
hold: netlists signoff-tool
	signoff sim sweeps/gintrig_hold.toml stress_hold --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --out build/hold -j 4

model-plots: model-params
	$(PYTHON) model/plot_bfet.py --parameters $(MODEL_RUN)/spec/model

datasheet-plots: plots ramp-plots map model-plots layout-png tlp

cputime: venv netlists
	$(PYTHON) tools/bench_cputime.py --corner tt
	$(PYTHON) tools/bench_cputime.py --corner tt --config $(CONFIG5V)

clean:
	rm -rf build
