# junco-wake build, simulation and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
STDCELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS)) build/cells/wake_ctrl.spice

export TMPDIR := /tmp

# The hand view of the multiplier runs its npns on a copy of the kit's npn without its junction
# capacitances, written outside the tree, because the kit's files are not copied into the repository.
NPN_DIR ?= /tmp/junco-wake-npn
export JUNCO_NPN_MODEL := $(abspath $(NPN_DIR))/junco_npn_dc.spice

.PHONY: all netlists layout logic flow sim test tests signoff stages lnet sensitivity limiter-step crossings \
	band-edges carrier-gap field-wake field-step wake-waveform power-sweep plots datasheet clean

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/multiplier/multiplier.gds build/layout/limiter.gds

all: netlists layout

netlists: $(JUNCO_NPN_MODEL) $(NETLISTS)

$(JUNCO_NPN_MODEL): model/npn_copy.tcl
	tclsh model/npn_copy.tcl $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_bjt.spice $@

# LEAF CELLS
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $<
	@grep -q '^\.ends' $@ || { echo "xschem wrote no complete netlist for $*"; rm -f $@; exit 1; }

# LAYOUT
# Each drawn block is one Magic script, which writes its cells and GDS under build/layout/.
define magic_layout
	@mkdir -p build
	$(MAGIC) $< > build/layout-$(1).log 2>&1 || { tail -20 build/layout-$(1).log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }
endef

build/layout/limiter.gds: layout/limiter.tcl
	$(call magic_layout,limiter)

build/layout/multiplier/multiplier.gds: layout/multiplier.tcl
	$(call magic_layout,multiplier)

# The drawn core is compared with the schematic less its capacitance estimates, which the
# extraction replaces, and less the diodes' npns (Xnpn*), which Magic does not extract as devices.
# layout/multiplier_wells.tcl puts the same npns beside the extraction.
build/cells/multiplier_core.spice: build/cells/multiplier.spice
	grep -Evi '^(c|xnpn)' $< > $@

# The macro's configuration runs no LVS and simulates the extraction with its npns, which must
# match a schematic that has them.
build/cells/multiplier_npn.spice: build/cells/multiplier.spice
	grep -vi '^c' $< > $@

# Magic's extraction, named as in the schematic, with the p-well junctions that Magic cannot see,
# and with the diodes' npns for the macro's runs. The multiplier's own configuration compares its
# view with LVS, so that one has no npns.
build/layout/multiplier/multiplier_wells.spice: build/layout/multiplier/multiplier.gds build/cells/multiplier_core.spice \
		build/cells/multiplier_npn.spice layout/multiplier_wells.tcl model/diode.tcl
	signoff extract signoff/multiplier.toml multiplier -D wells=
	tclsh layout/multiplier_wells.tcl build/extracted/multiplier.spice $@
	tclsh layout/multiplier_wells.tcl -no-npn build/extracted/multiplier.spice build/layout/multiplier/multiplier_drawn.spice
	tclsh layout/multiplier_wells.tcl -copy build/extracted/multiplier.spice build/layout/multiplier/multiplier_dc.spice

layout: $(JUNCO_NPN_MODEL) $(LAYOUTS) build/layout/multiplier/multiplier_wells.spice

# CONTROL LOGIC
build/logic/wake_ctrl.v: rtl/wake_ctrl.sv flow/synth.tcl
	@mkdir -p build/logic
	yosys -q -c flow/synth.tcl

build/cells/wake_ctrl.spice: build/logic/wake_ctrl.v flow/verilog_to_spice.tcl
	@mkdir -p build/cells
	tclsh flow/verilog_to_spice.tcl $< $(STDCELLS)/spice/sky130_fd_sc_hd.spice $@

logic: build/cells/wake_ctrl.spice

# The stock OpenROAD flow, from the RTL to a routed and checked GDS in build/flow
flow:
	tclsh flow/orfs.tcl build/flow

# MAIN JOB
sim: netlists
	signoff sim signoff/junco_wake.toml rf --corner tt

# STAGE COUNT AND MATCHING NETWORK
stages: netlists
	tclsh model/stages.tcl

lnet: netlists
	tclsh bench/lnet.tcl

# SENSITIVITY SEARCH (not in CI)
sensitivity: netlists
	tclsh bench/sensitivity.tcl

# RECORDED RUNS
# Outside CI: the field step to 48 us takes about an hour a corner.
limiter-step: netlists layout
	@mkdir -p build
	for corner in tt ss_cold; do \
	  SIGNOFF_STOP_US=48 signoff sim signoff/crossings/limiter.toml limiter_step --corner $$corner | tee build/limiter_step-$$corner.log; \
	done

# Field runs on the extracted multiplier and limiter, one ngspice at a time, kept under build/runs/.
RUN_CORNERS ?= tt
FIELD := signoff/runs/field.toml

EDGE_DBM ?= -10

band-edges: netlists layout
	@mkdir -p build/runs
	for corner in $(RUN_CORNERS); do \
	  signoff sim signoff/junco_wake.toml rf -j 1 --corner $$corner --at prf_dbm=$(EDGE_DBM) --at frf_mhz=866,953 \
	    --out build/runs/band_edges-$$corner$(EDGE_DBM) | tee build/runs/band_edges-$$corner$(EDGE_DBM).log; \
	done

# FIELD_AT adds settings, for example FIELD_AT=--at=rail_v=1.5 FIELD_NAME=-1v5 for a wake from a higher rail.
FIELD_AT ?=
FIELD_NAME ?=

carrier-gap field-wake field-step: netlists layout
	@mkdir -p build/runs
	for corner in $(RUN_CORNERS); do \
	  signoff sim $(FIELD) $(subst -,_,$@) -j 1 --corner $$corner $(FIELD_AT) \
	    --out build/runs/$@-$$corner$(FIELD_NAME) | tee build/runs/$@-$$corner$(FIELD_NAME).log; \
	done

# Field range: the strong bench from -12 to +10 dBm at every corner, SWEEP_JOBS runs at a time
SWEEP_CORNERS ?= tt ss_cold ff_hot
SWEEP_DBM ?= -12 -10 -8 -6 -4 -2 0 2 4 6 8 10
SWEEP_JOBS ?= 2

power-sweep: netlists layout
	tclsh bench/power_sweep.tcl "$(SWEEP_CORNERS)" "$(SWEEP_DBM)" $(SWEEP_JOBS) build/runs/power_sweep doc/power_sweep.md

wake-waveform: netlists layout
	@mkdir -p build/runs
	signoff sim signoff/junco_wake.toml wake -j 1 --corner tt --out build/runs/wake-tt | tee build/runs/wake-tt.log

# Datasheet plots from the records in doc/ and the runs above, with Debian's python3-matplotlib
PLOT_PYTHON ?= /usr/bin/python3

plots:
	$(PLOT_PYTHON) doc/plots/datasheet.py

# Datasheet from the tables of a signoff run, by default the last `make test` here
DATASHEET_BUILD ?= build
DATASHEET_RUN ?= signoff run of every configuration in $(DATASHEET_BUILD) on $$(date -u +%Y-%m-%d)

datasheet:
	tclsh doc/datasheet.tcl $(DATASHEET_BUILD) "$(DATASHEET_RUN)"

crossings: netlists layout
	@mkdir -p build
	for corner in ss_cold_1v40 ff_hot_1v40 ff_rc_high ss_rc_low; do \
	  for bench in limiter_loop limiter_start; do \
	    signoff sim signoff/crossings/limiter.toml $$bench --corner $$corner | tee -a build/crossings-limiter.log; \
	  done; \
	done
	signoff sim signoff/crossings/limiter.toml clamp --corner ss_rc_low | tee -a build/crossings-limiter.log

# TESTS AND SIGN-OFF
tests:
	tclsh tests/run.tcl

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

test: netlists layout
	$(MAKE) --no-print-directory tests
	$(MAKE) --no-print-directory signoff
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
