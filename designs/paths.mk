# Path checks, included by the top Makefile. Each designs/NAME/rules.mk adds its design to PATH_DESIGNS
# and lists the cells it maps onto, and a run checks every design whose cells it builds, at each of its
# corners.

PATHS = $(PYTHON) -m rageflop.paths --build $(B)
PATHS_SOURCES = $(wildcard rageflop/paths/*.py)
BENCH_SOURCES = $(PATHS_SOURCES) rageflop/cells.py rageflop/measure/bench.py rageflop/measure/stimulus.py \
	rageflop/liberty/header.py rageflop/spice/decks.py rageflop/spice/ngspice.py decks/path.sp.j2
MIX_SOURCES = sta/mix.tcl rageflop/checks/mixing.py signoff/pending

include $(sort $(wildcard designs/*/rules.mk))

RUN_DESIGNS := $(strip $(foreach design,$(PATH_DESIGNS),\
	$(if $(filter-out $(CELLS),$(DESIGN_CELLS.$(design))),,$(design))))

# One Yosys run writes both mapped netlists. The rule is written out for each corner, because make
# does not remake a missing target of a pattern rule with two targets once it has found the other.
# TMPDIR is kept short because Yosys abc hangs on a long one when TERM is unset or dumb.
define path_design
$(B)/designs/$(1)/$(2)/mapped.v $(B)/designs/$(1)/$(2)/mapped.json &: $(B)/lib/$(2).lib designs/$(1)/$(1).v \
		designs/$(1)/synth.tcl $(PATHS_SOURCES) | $(PACKAGES)
	TMPDIR=/tmp $(PATHS) --design $(1) --stage map $(2)

$(B)/designs/$(1)/$(2)/sta.txt: $(B)/designs/$(1)/$(2)/mapped.v $(B)/lib/$(2).lib designs/$(1)/$(1).sdc sta/path.tcl \
		$(PATHS_SOURCES) | $(PACKAGES)
	$(PATHS) --design $(1) --stage sta $(2)

$(B)/checks/path.$(1).$(2).json: $(B)/designs/$(1)/$(2)/sta.txt $(B)/designs/$(1)/$(2)/mapped.json $(B)/lib/$(2).lib \
		$(foreach cell,$(DESIGN_CELLS.$(1)),$(B)/netlists/$(2)/$(PREFIX)$(cell).sp) designs/$(1)/$(1).sdc \
		$(BENCH_SOURCES) | $(PACKAGES)
	$(PATHS) --design $(1) $(2)

$(B)/checks/path_change.$(1).$(2).json: $(B)/checks/path.$(1).$(FRESH).json $(B)/checks/path.$(1).$(2).json \
		$(PATHS_SOURCES) | $(PACKAGES)
	$(PATHS) --design $(1) --stage change $(2)

$(B)/checks/mix.$(1).$(2).json: $(B)/lib/$(2).lib $(B)/designs/$(1)/$(2)/mapped.v designs/$(1)/$(1).sdc \
		$(MIX_SOURCES) | $(PACKAGES)
	$(PYTHON) -m rageflop.checks.mixing $(2) --design $(1) --build $(B)
endef

$(foreach design,$(PATH_DESIGNS),$(foreach corner,$(sort $(CORNERS) $(CI_CORNERS)),\
	$(eval $(call path_design,$(design),$(corner)))))

# a run whose cells no design maps onto has no path check, and fails
.PHONY: check-paths check-mix no-path-design

no-path-design:
	@echo "no design of designs/ maps onto the cells $(CELLS)" >&2; exit 1

check-paths: $(if $(RUN_DESIGNS),,no-path-design) \
	$(foreach design,$(RUN_DESIGNS),$(foreach corner,$(CORNERS),$(B)/checks/path.$(design).$(corner).json) \
		$(foreach corner,$(filter-out $(FRESH),$(CORNERS)),$(B)/checks/path_change.$(design).$(corner).json))

# the kit's tt library and ours read together, every instance linked to ours and timed from it
check-mix: $(if $(RUN_DESIGNS),,no-path-design) \
	$(foreach design,$(RUN_DESIGNS),$(foreach corner,$(CORNERS),$(B)/checks/mix.$(design).$(corner).json))
