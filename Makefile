# ============================================================================
# Makefile
# Build, simulation and sign-off targets of the JEWRA macro
# ============================================================================

SHELL        := /bin/bash
PDK_ROOT     ?= /opt/pdk
PDK          ?= sky130A
XSCHEMRC     := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON       ?= python3
PYTHON_EXE   ?= python3
CONFIG       := signoff/jewra.toml

SCHEMATICS   := $(wildcard xschem/*.sch)
NETLISTS     := $(patsubst xschem/%.sch,build/spice/%.spice,$(SCHEMATICS))
RTL          := rtl/jewra_ctrl.sv rtl/jewra_ctrl_cosim.sv
COSIM        := build/rtl/jewra_ctrl_cosim.vvp
HOSTS        := build/rtl/bench_func_16.vvp build/rtl/bench_func_4.vvp build/rtl/bench_read.vvp \
                build/rtl/bench_read_far.vvp
LEVELS       := spice/wire_loads.spice spice/column.spice spice/array.spice spice/jewra.spice
OSDI         := build/osdi/mtj.osdi
KIT_CELLS    := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PROBES       := build/stress/save.spice build/stress/pairs.spice
CLOCK        := build/bench/clock.txt
MAGICRC      := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CORE_GDS     := build/layout/read_core.gds
CORE_LVS     := build/spice/read_core_lvs.spice
TILE_LOADS   := build/layout/tile_loads/tile_array.spice build/layout/tile_loads/tile_array.txt
TILE_SCRIPTS := layout/tile_loads.tcl layout/draw.tcl layout/pitch.tcl layout/storage_tile.tcl \
                layout/sense_amp.tcl

.PHONY: all netlist levels rtl osdi probes layout typ corners core crossings model vb_ends \
        datasheet test pytest signoff clean

all: netlist levels rtl osdi probes layout $(CLOCK)

# ----------------------------------------------------------------------------
# Schematics to SPICE
# ----------------------------------------------------------------------------
netlist: $(NETLISTS)

build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/spice $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build/spice -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# SPICE levels above the leaves
# ----------------------------------------------------------------------------
levels: $(LEVELS)

$(LEVELS) &: spice/netlist_levels.py layout/pitch.tcl $(TILE_LOADS)
	$(PYTHON) spice/netlist_levels.py

# Capacitance-only extraction of three by three storage tiles, and the
# length of the read core's column lines. Magic exits 0 even when the script
# stops on an error, so the outputs are removed first and their absence
# fails the rule.
$(TILE_LOADS) &: $(TILE_SCRIPTS)
	@mkdir -p build/layout/tile_loads
	rm -f $(TILE_LOADS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tile_loads.tcl > build/layout/tile_loads.log 2>&1
	@for file in $(TILE_LOADS); do \
	    test -s $$file || { echo "magic wrote no $$file, see build/layout/tile_loads.log"; exit 1; }; \
	done

# ----------------------------------------------------------------------------
# Compiled MTJ bench model
# ----------------------------------------------------------------------------
osdi: $(OSDI)

$(OSDI): benches/mtj.va
	@mkdir -p build/osdi
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Probes of the stress bench, from the netlisted blocks
# ----------------------------------------------------------------------------
probes: $(PROBES)

$(PROBES) &: benches/stress_pairs.py benches/stress.spice $(LEVELS) $(NETLISTS) $(CORE_LVS)
	$(PYTHON) benches/stress_pairs.py benches/stress.spice --netlists build/spice \
	    --kit-cells $(KIT_CELLS) --drawn read_core --out build/stress

# ----------------------------------------------------------------------------
# Clock of the whole-macro benches as digital events, 800 cycles (2 us)
# ----------------------------------------------------------------------------
$(CLOCK): benches/clock_events.py
	@mkdir -p build/bench
	$(PYTHON) benches/clock_events.py $@ --cycles 800

# ----------------------------------------------------------------------------
# Logic and bench hosts for d_cosim
# ----------------------------------------------------------------------------
rtl: $(COSIM) $(HOSTS)

$(COSIM): $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s jewra_ctrl_cosim $(RTL)

build/rtl/bench_func_%.vvp: benches/host_func.sv benches/bench_cosim.sv $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -DHOST_WORDS=$* -DHOST_MODULE=host_func_cosim -o $@ -s bench_cosim \
	    $(RTL) benches/host_func.sv benches/bench_cosim.sv

build/rtl/bench_read.vvp: benches/host_read.sv benches/bench_cosim.sv $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -DHOST_MODULE=host_read_cosim -o $@ -s bench_cosim \
	    $(RTL) benches/host_read.sv benches/bench_cosim.sv

# The read bench reads rows 15 (P) and 14 (AP), the farthest from the sense
# amplifiers
build/rtl/bench_read_far.vvp: benches/host_read.sv benches/bench_cosim.sv $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -DHOST_MODULE=host_read_cosim -DHOST_ROW_P=15 -DHOST_ROW_AP=14 -o $@ \
	    -s bench_cosim $(RTL) benches/host_read.sv benches/bench_cosim.sv

# ----------------------------------------------------------------------------
# Read core layout and its LVS netlist
# ----------------------------------------------------------------------------
layout: $(CORE_GDS) $(CORE_LVS)

# Magic exits 0 even when the script stops on an error, so the GDS is removed
# first and its absence fails the rule.
$(CORE_GDS): $(filter-out layout/tile_loads.tcl,$(wildcard layout/*.tcl))
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/read_core.tcl > build/layout/read_core.log 2>&1
	@grep -E '^drc_errors' build/layout/read_core.log
	@test -s $@ || { echo "magic wrote no GDS, see build/layout/read_core.log"; exit 1; }

$(CORE_LVS): build/spice/sense_amp.spice build/spice/storage_cell.spice \
             build/spice/reference_cell.spice build/spice/read_core.spice
	cat $^ > $@

# ----------------------------------------------------------------------------
# User targets
# ----------------------------------------------------------------------------
typ: all
	signoff sim $(CONFIG) func_typ --corner tt

corners: all
	for corner in tt ss_cold ff_hot sf_cold fs_hot; do \
	    signoff sim $(CONFIG) func_corners --corner $$corner || exit 1; \
	done
	signoff sim $(CONFIG) offset --samples 30

core: all
	signoff run signoff/jewra_core.toml
	signoff sim $(CONFIG) read --corner tt
	$(PYTHON_EXE) doc/layout_png.py

# The model bench at every corner, with its bit-error rate. Every corner runs
# even after a failure, and any failure fails the target at the end.
MODEL_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
model: all
	@mkdir -p build/model
	status=0; \
	for corner in $(MODEL_CORNERS); do \
	    signoff sim -j 1 --out build/signoff/model_$$corner $(CONFIG) model --corner $$corner \
	        > build/model/$$corner.log 2>&1 || status=1; \
	    grep -E '^model ' build/model/$$corner.log | tr ',' '\n' \
	        | grep -E '^model|ber_log10|sep_error' | tr -d '\n'; echo; \
	done; \
	exit $$status

# Each block's shortest bench at the crossings that the ranges allow, once,
# outside CI. The offset bench runs without mismatch for its systematic trip.
# Every run goes ahead after a miss, and any miss fails the target at the end.
CROSSINGS := ff_hot_low ss_cold_low_rc ff_hot_high_rc
crossings: all
	status=0; \
	for corner in $(CROSSINGS); do \
	    for bench in write disturb readcur power_cycle idle sense_time read_vb; do \
	        signoff sim benches/crossings/jewra_crossings.toml $$bench --corner $$corner || status=1; \
	    done; \
	    signoff sim benches/crossings/jewra_crossings.toml offset --corner $$corner --samples 0 || status=1; \
	done; \
	exit $$status

# The whole-macro read bench at the ends of the read bias, outside CI, with
# its wrong bits and access for each case. Any miss fails the target.
VB_ENDS_LEVELS  ?= 0.90,1.05
VB_ENDS_CORNERS ?= ss_cold,sf_cold
VB_ENDS_RUN     := build/signoff/vb_ends
vb_ends: all
	@mkdir -p $(dir $(VB_ENDS_RUN))
	set -o pipefail; \
	signoff sim $(CONFIG) read --corner $(VB_ENDS_CORNERS) --at vb_level=$(VB_ENDS_LEVELS) \
	    -j 2 --out $(VB_ENDS_RUN) | tee $(VB_ENDS_RUN).log \
	    | awk -F': ' '/^read / { \
	        bits = "wrong_bits=none"; access = "access_ns=none"; \
	        count = split($$2, figure, ", "); \
	        for (i = 1; i <= count; i++) { \
	            if (figure[i] ~ /^wrong_bits=/) bits = figure[i]; \
	            if (figure[i] ~ /^access_ns=/) access = figure[i] } \
	        print $$1 ": " bits ", " access }'

# ----------------------------------------------------------------------------
# Datasheet plots and tables
# ----------------------------------------------------------------------------
# The write, stress and energy benches always run here, because the plots
# need their waveforms at tt and ff_hot. Separation, offset and the model
# come from the last whole sign-off run when it holds them, and are run here
# otherwise. The electrical characteristics are refilled only from a whole run.
DOC_PYTHON     ?= /usr/bin/python3
DATASHEET_RUNS := build/datasheet
DATASHEET_JOBS ?= 2
WHOLE_RUN      := build/signoff/jewra
ALL_CORNERS    := tt,ss_cold,ff_hot,sf_cold,fs_hot
SEPARATION_RUN := $(if $(wildcard $(WHOLE_RUN)/spec/separation),$(WHOLE_RUN),$(DATASHEET_RUNS)/separation)
OFFSET_RUN     := $(if $(wildcard $(WHOLE_RUN)/spec/offset),$(WHOLE_RUN),$(DATASHEET_RUNS)/offset)
MODEL_RUN      := $(if $(wildcard $(WHOLE_RUN)/spec/model),$(WHOLE_RUN),$(DATASHEET_RUNS)/model)

# One bench into a folder of its own, which then records the command. A
# missed row (the stress row is open) goes ahead, because the datasheet
# reports it, and the table generator fails on a run that printed no figure.
define datasheet_sim
signoff sim $(CONFIG) $(1) $(2) -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/$(1) \
    || echo "$(1): signoff sim reported a miss or an error, see $(DATASHEET_RUNS)/$(1)"
echo "signoff sim $(CONFIG) $(1) $(2) --out $(DATASHEET_RUNS)/$(1)" > $(DATASHEET_RUNS)/$(1)/command.txt
endef

datasheet: all
	@mkdir -p $(DATASHEET_RUNS)
	$(call datasheet_sim,write,--corner tt)
	$(call datasheet_sim,stress,--corner ff_hot)
	$(call datasheet_sim,energy,--corner tt)
	$(if $(filter $(WHOLE_RUN),$(SEPARATION_RUN)),,$(call datasheet_sim,separation,--corner $(ALL_CORNERS)))
	$(if $(filter $(WHOLE_RUN),$(OFFSET_RUN)),,$(call datasheet_sim,offset,--corner $(ALL_CORNERS) --samples 30))
	if [ "$(MODEL_RUN)" != "$(WHOLE_RUN)" ] && grep -q '^name *= *"model"' $(CONFIG); then \
	    { signoff sim $(CONFIG) model --corner $(ALL_CORNERS) -j $(DATASHEET_JOBS) \
	        --out $(DATASHEET_RUNS)/model || echo "model: signoff sim reported a miss or an error"; } && \
	    echo "signoff sim $(CONFIG) model --corner $(ALL_CORNERS) --out $(DATASHEET_RUNS)/model" \
	        > $(DATASHEET_RUNS)/model/command.txt; \
	fi
	$(DOC_PYTHON) doc/datasheet_plots.py --write $(DATASHEET_RUNS)/write \
	    --read $(DATASHEET_RUNS)/energy --stress $(DATASHEET_RUNS)/stress \
	    --separation $(SEPARATION_RUN) --offset $(OFFSET_RUN) \
	    $$(test -d $(MODEL_RUN)/spec/model && echo --model $(MODEL_RUN)) --out doc
	$(DOC_PYTHON) doc/datasheet_tables.py --write $(DATASHEET_RUNS)/write \
	    --energy $(DATASHEET_RUNS)/energy --stress $(DATASHEET_RUNS)/stress \
	    --separation $(SEPARATION_RUN) --offset $(OFFSET_RUN) \
	    $$(test -f $(WHOLE_RUN)/report.json && echo --whole $(WHOLE_RUN)) \
	    $$(test -d $(MODEL_RUN)/spec/model && echo --model $(MODEL_RUN)) --netlists build/spice
	@test -f $(WHOLE_RUN)/report.json || echo "no whole run in $(WHOLE_RUN):" \
	    "the electrical characteristics of doc/datasheet.rst are left as they are"

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# A whole-macro simulation holds about 2.7 GB, so sign-off runs at most one
# simulation for every 3 GB of memory, and no more than there are cores.
SIGNOFF_JOBS ?= $(shell $(PYTHON) -c "import os; memory = os.sysconf('SC_PAGE_SIZE') * os.sysconf('SC_PHYS_PAGES'); print(max(1, min(os.cpu_count(), memory // (3 << 30))))")

# Both configurations run even when the first fails, and either failing fails
signoff: all
	status=0; \
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS) || status=1; \
	signoff run signoff/jewra_core.toml -j $(SIGNOFF_JOBS) || status=1; \
	exit $$status

clean:
	rm -rf build
