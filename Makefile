# rageflop: aged Liberty for sky130_fd_sc_hd sequential cells

PYTHON ?= python3
B = build
PENDING = signoff/pending
RAGEFLOP = $(PYTHON) -m rageflop.cli --build $(B) --pending $(PENDING)
PREFIX = sky130_fd_sc_hd__
FRESH = tt_025C_1v80

# whole library
PATH_SET = inv_1 buf_1 nand2_1 nor2_1 xor2_1 xnor2_1
CELLS ?= dfxtp_1 dfrtp_4 sdfxtp_1 edfxtp_1 dlxtn_2 dlclkp_2 $(PATH_SET)
CORNERS ?= tt_025C_1v80 tt_025C_1v80_dc tt_025C_1v80_sp
CONFIG ?= signoff/rageflop.toml
# ngspice sessions of one constraint job at a time; each takes a core beside make's -j
TABLE_WORKERS ?= 1
# no: a fresh two-axis constraint table keeps the catalogue's grid, with no check round, as the CI
# sample does. Tables already built are kept when this changes, so clean the build folder first.
TABLE_CHECK ?= yes

# CI sample; the committed samples add the uniform DC corner
CI_CELLS = dfxtp_1
CI_CORNERS = tt_025C_1v80 tt_025C_1v80_sp
SAMPLE_CORNERS = tt_025C_1v80 tt_025C_1v80_dc tt_025C_1v80_sp
CI_CONFIG = signoff/rageflop_ci.toml

# time-step convergence, one cell of each bench kind
CONVERGENCE_CELLS ?= dfxtp_1 dfrtp_4 dlxtn_2 dlclkp_2 inv_1 xor2_1
CONVERGENCE_CORNERS ?= tt_025C_1v80 tt_025C_1v80_sp

NETLIST_SOURCES = rageflop/spice/netlist.py rageflop/spice/switch.py $(wildcard rageflop/ageing/*.py) \
	rageflop/measure/bench.py rageflop/kit.py rageflop/cells.py
TABLE_SOURCES = $(wildcard rageflop/spice/*.py rageflop/measure/*.py) rageflop/liberty/header.py rageflop/cells.py \
	$(addprefix decks/,bench.sp.j2 delay.sp.j2 search.sp.j2 probe.sp.j2 judge.sp.j2 leakage.sp.j2)
LIBERTY_SOURCES = $(wildcard rageflop/liberty/*.py liberty/*.j2)

.PHONY: all libs checks convergence ci-sample ci-checks check-offgrid check-aged samples cell-samples signoff signoff-ci test clean
.NOTINTERMEDIATE:
.DELETE_ON_ERROR:

all: libs

# $(call checked,$(shell ...)) is the command's output, and make stops with that output when it fails
checked = $(if $(filter 0,$(.SHELLSTATUS)),$(1),$(error $(or $(1),a command of the Makefile failed)))

# A value of this run kept in $(B)/make/NAME, rewritten only when it changes, so that rules can
# depend on it.
value_file = $(call checked,$(shell mkdir -p $(B)/make && f=$(B)/make/$(1) && \
	if [ ! -f $$f ] || [ "$$(cat $$f)" != '$(2)' ]; then t=$$(mktemp $$f.XXXXXX) && echo '$(2)' > $$t && mv $$t $$f; fi 2>&1))

$(call value_file,python,$(call checked,$(shell $(PYTHON) -c 'import sys; print(sys.executable)' 2>&1)))

# Python packages, before any rule that runs our Python
PACKAGES = $(B)/make/packages
$(PACKAGES): requirements.txt $(B)/make/python
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# table groups of each cell, listed with the standard library alone
$(foreach cell,$(sort $(CELLS) $(CI_CELLS) $(CONVERGENCE_CELLS)),$(eval GROUPS.$(cell) := $(call checked,$(shell $(RAGEFLOP) groups $(cell) 2>&1))))
groups = $(GROUPS.$(1))

# written once every cell is known to the catalogue
$(call value_file,cells,$(sort $(CELLS)))

# arcs that signoff/pending leaves out of a corner's library (rows plan:arc:CELL/PIN/TIMING_TYPE/CORNER),
# by cell, so that a row remakes only its own cell's files
$(foreach cell,$(sort $(CELLS) $(CI_CELLS)),$(eval WITHHELD.$(cell) := $(shell grep -o '^plan:arc:$(cell)/[^/ ]*/[^/ ]*/[^/ ]*' $(PENDING))))
$(foreach cell,$(sort $(CELLS) $(CI_CELLS)),$(call value_file,withheld.$(cell),$(WITHHELD.$(cell))))

# the group of a row's PIN TIMING_TYPE, and the groups that a cell's rows leave out at a corner, whose
# tables the library does not wait for
withheld_group = $(if $(filter min_pulse_width,$(word 2,$(1))),width,$(firstword $(subst _, ,$(word 2,$(1)))))_$(word 1,$(1))
withheld_groups = $(foreach key,$(WITHHELD.$(1)),$(if $(filter $(2),$(word 4,$(subst /, ,$(key)))),$(call withheld_group,$(wordlist 2,3,$(subst /, ,$(key))))))

libs: $(foreach corner,$(CORNERS),$(B)/lib/$(corner).lib)

# The CI sample's targets run with its own cell and corner lists, because the merged libraries
# depend on the cell list.
SAMPLE = CELLS="$(CI_CELLS)" CORNERS="$(CI_CORNERS)" TABLE_CHECK=no

ci-sample:
	$(MAKE) $(SAMPLE) libs

ci-checks:
	$(MAKE) $(SAMPLE) check-offgrid check-aged check-paths check-mix check-gate-sources check-stress

# own checks of the whole library, with the path check of every design that it can map
checks: check-offgrid check-aged check-paths check-mix check-gate-sources check-stress

# extraction of the kit layout, with capacitance. The configuration is order-only, because its cell
# list and faults change often and do not change an extraction.
$(B)/extracted/$(PREFIX)%.spice: | $(CONFIG)
	signoff extract $(CONFIG) $(PREFIX)$*

# one cell: the template that every corner's benches include
define cell_template
$(B)/netlists/template/$(PREFIX)$(1).sp: $(B)/extracted/$(PREFIX)$(1).spice $(NETLIST_SOURCES) | $(PACKAGES)
	$(RAGEFLOP) template $(1)
endef

# one cell at one corner; an aged corner's searches are seeded from the fresh corner's tables
define cell_corner
$(B)/netlists/$(2)/$(PREFIX)$(1).sp: $(B)/extracted/$(PREFIX)$(1).spice $(NETLIST_SOURCES) | $(PACKAGES)
	$(RAGEFLOP) netlist $(1) $(2)

$(B)/tables/$(2)/$(PREFIX)$(1)/%.json: $(B)/extracted/$(PREFIX)$(1).spice $(B)/netlists/template/$(PREFIX)$(1).sp \
		$(B)/netlists/$(2)/$(PREFIX)$(1).sp $(TABLE_SOURCES) \
		$(if $(filter-out $(FRESH),$(2)),$(B)/tables/$(FRESH)/$(PREFIX)$(1)/%.json) | $(PACKAGES)
	$(RAGEFLOP) table $(1) $(2) $$* $(if $(filter-out $(FRESH),$(2)),--seed $(B)/tables/$(FRESH)/$(PREFIX)$(1)/$$*.json) \
		$(if $(filter-out 1,$(TABLE_WORKERS)),--workers $(TABLE_WORKERS)) $(if $(filter no,$(TABLE_CHECK)),--no-check)

$(B)/lib/$(2)/$(PREFIX)$(1).lib: $(foreach group,$(filter-out $(call withheld_groups,$(1),$(2)),$(call groups,$(1))),$(B)/tables/$(2)/$(PREFIX)$(1)/$(group).json) \
		$(LIBERTY_SOURCES) $(B)/make/withheld.$(1) | $(PACKAGES)
	$(RAGEFLOP) liberty $(1) $(2)
endef

$(foreach cell,$(sort $(CELLS) $(CI_CELLS) $(CONVERGENCE_CELLS)),$(eval $(call cell_template,$(cell))))
$(foreach cell,$(sort $(CELLS) $(CI_CELLS) $(CONVERGENCE_CELLS)),$(foreach corner,$(sort $(CORNERS) $(CI_CORNERS) $(CONVERGENCE_CORNERS)),$(eval $(call cell_corner,$(cell),$(corner)))))

# one library per corner, remade when the cell list changes
$(B)/lib/%.lib: $(foreach cell,$(CELLS),$(B)/lib/%/$(PREFIX)$(cell).lib) $(B)/make/cells $(LIBERTY_SOURCES) | $(PACKAGES)
	$(RAGEFLOP) merge $@ $(filter $(B)/lib/$*/%,$^)

# own checks of the library (the CI sample's under ci-checks): direct searches at cell centres of each constraint table, judged
# apart from the measurement, so that a miss leaves the results for the aged-minus-fresh check
CHECK_SOURCES = rageflop/checks/offgrid.py rageflop/checks/aged.py $(TABLE_SOURCES) $(LIBERTY_SOURCES)
constraint_groups = $(filter-out delay leakage,$(call groups,$(1)))

define offgrid_measure
OFFGRID += $(B)/checks/offgrid.$(PREFIX)$(1).$(2).$(3).json
OFFGRID_JOBS += $(1)/$(2)/$(3)
$(B)/checks/offgrid.$(PREFIX)$(1).$(2).$(3).json: $(B)/lib/$(2)/$(PREFIX)$(1).lib $(B)/make/withheld.$(1) $(B)/extracted/$(PREFIX)$(1).spice \
		$(B)/netlists/$(2)/$(PREFIX)$(1).sp $(B)/tables/$(FRESH)/$(PREFIX)$(1)/$(3).json $(B)/tables/$(2)/$(PREFIX)$(1)/$(3).json \
		$(CHECK_SOURCES) | $(PACKAGES)
	$(RAGEFLOP) measure-offgrid $(1) $(2) $(3)
endef

$(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),$(foreach group,$(call constraint_groups,$(cell)),$(eval $(call offgrid_measure,$(cell),$(corner),$(group))))))

AGED_JOBS = $(foreach job,$(OFFGRID_JOBS),$(if $(filter $(FRESH),$(word 2,$(subst /, ,$(job)))),,$(job)))

# every job is judged, and the target fails after the last one if any missed
judge_all = status=0; for job in $(2); do $(RAGEFLOP) $(1) $$(echo $$job | tr / ' ') || status=1; done; exit $$status

check-offgrid: $(OFFGRID) | $(PACKAGES)
	@$(call judge_all,check-offgrid,$(OFFGRID_JOBS))

check-aged: $(OFFGRID) | $(PACKAGES)
	@$(call judge_all,check-aged,$(AGED_JOBS))

# gate source of every pMOS of each aged netlist, swept on the device cut out of the file
.PHONY: check-gate-sources
GATE_SOURCE_SOURCES = rageflop/checks/netlist_sources.py rageflop/checks/gate_source.py decks/vth_netlist.sp.j2 \
	rageflop/spice/netlist.py rageflop/spice/ngspice.py rageflop/spice/decks.py $(wildcard rageflop/ageing/*.py) \
	rageflop/cells.py rageflop/kit.py rageflop/files.py

define gate_source_measure
GATE_SOURCES += $(B)/checks/gate_source.$(PREFIX)$(1).$(2).json
$(B)/checks/gate_source.$(PREFIX)$(1).$(2).json: $(B)/netlists/$(2)/$(PREFIX)$(1).sp $(B)/extracted/$(PREFIX)$(1).spice \
		$(GATE_SOURCE_SOURCES) | $(PACKAGES)
	$(PYTHON) -m rageflop.checks.netlist_sources measure $(1) $(2) --build $(B)
endef

$(foreach cell,$(CELLS),$(foreach corner,$(filter-out $(FRESH),$(CORNERS)),$(eval $(call gate_source_measure,$(cell),$(corner)))))

check-gate-sources: $(GATE_SOURCES) | $(PACKAGES)
	@$(PYTHON) -m rageflop.checks.netlist_sources judge $(GATE_SOURCES)

include designs/paths.mk

# time-step convergence: each bench kind at its own steps and tolerances against a quarter of the step
# and a tenfold tighter truncation error, one job per cell, corner and table group
CONVERGENCE_SOURCES = rageflop/checks/convergence.py $(TABLE_SOURCES)

define convergence_measure
CONVERGENCE += $(B)/checks/convergence.$(PREFIX)$(1).$(2).$(3).json
$(B)/checks/convergence.$(PREFIX)$(1).$(2).$(3).json: $(B)/extracted/$(PREFIX)$(1).spice \
		$(B)/netlists/template/$(PREFIX)$(1).sp $(B)/netlists/$(2)/$(PREFIX)$(1).sp $(CONVERGENCE_SOURCES) | $(PACKAGES)
	$(PYTHON) -m rageflop.checks.convergence measure $(1) $(2) $(3) --build $(B)
endef

$(foreach cell,$(CONVERGENCE_CELLS),$(foreach corner,$(CONVERGENCE_CORNERS),$(foreach group,$(filter-out leakage,$(call groups,$(cell))),$(eval $(call convergence_measure,$(cell),$(corner),$(group))))))

convergence: $(CONVERGENCE) | $(PACKAGES)
	$(PYTHON) -m rageflop.checks.convergence judge $(CONVERGENCE)

# stress probability: the enumeration against a transient of each fresh extracted cell, at the coarse
# step (python3 -m rageflop.checks.stress steps CELL compares it with the fine one)
STRESS = $(PYTHON) -m rageflop.checks.stress --build $(B)
STRESS_CELLS ?= $(CELLS)
STRESS_STEP ?= coarse
STRESS_SOURCES = rageflop/checks/stress.py rageflop/ageing/stress.py rageflop/spice/switch.py rageflop/spice/netlist.py \
	rageflop/spice/ngspice.py rageflop/spice/decks.py rageflop/cells.py decks/stress.sp.j2

.PHONY: check-stress

check-stress: $(foreach cell,$(STRESS_CELLS),$(B)/checks/stress.$(PREFIX)$(cell).$(STRESS_STEP).json) $(PENDING) \
		| $(PACKAGES)
	$(STRESS) check $(STRESS_CELLS) --step $(STRESS_STEP)

$(B)/checks/stress.$(PREFIX)%.$(STRESS_STEP).json: $(B)/extracted/$(PREFIX)%.spice $(STRESS_SOURCES) | $(PACKAGES)
	$(STRESS) measure $* --step $(STRESS_STEP)

test:
	rm -rf $(B)
	$(PYTHON) -m rageflop.checks.pending $(PENDING)
	$(MAKE) ci-sample
	$(PYTHON) -m pytest -q tests
	$(MAKE) ci-checks
	signoff run $(CI_CONFIG)

# committed samples and result tables, from the CI sample's build
samples: | $(PACKAGES)
	$(MAKE) $(SAMPLE) CORNERS="$(SAMPLE_CORNERS)" libs
	mkdir -p doc/samples doc/results
	for corner in $(SAMPLE_CORNERS); do cp $(B)/lib/$$corner.lib doc/samples/$$corner.lib; done
	$(PYTHON) -m rageflop.report dfxtp_1 tt_025C_1v80_dc tt_025C_1v80_sp --output doc/results/dfxtp_1_ageing.rst

# committed samples of the scan, enable and latch cells at the SP corner, from the whole library's build
SP = tt_025C_1v80_sp
CELL_SAMPLES = sdfxtp_1 edfxtp_1 dlxtn_2

cell-samples: $(foreach cell,$(CELL_SAMPLES),$(B)/lib/$(SP)/$(PREFIX)$(cell).lib)
	mkdir -p doc/samples/$(SP)
	cp $^ doc/samples/$(SP)/

signoff: libs
	signoff run $(CONFIG)

signoff-ci: ci-sample
	signoff run $(CI_CONFIG)

clean:
	rm -rf $(B)
