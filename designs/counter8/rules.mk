# counter8 path check, included by the top Makefile

COUNTER8 = designs/counter8
COUNTER8_BUILD = $(B)/designs/counter8
COUNTER8_CELLS = dfrtp_4 dlclkp_2 $(PATH_SET)
PATHS = $(PYTHON) -m rageflop.paths --design counter8 --build $(B)
PATHS_SOURCES = $(wildcard rageflop/paths/*.py)
BENCH_SOURCES = $(PATHS_SOURCES) rageflop/cells.py rageflop/measure/bench.py rageflop/measure/stimulus.py \
	rageflop/liberty/header.py rageflop/spice/decks.py rageflop/spice/ngspice.py decks/path.sp.j2

.PHONY: check-paths

check-paths: $(foreach corner,$(CI_CORNERS),$(B)/checks/path.counter8.$(corner).json) \
	$(foreach corner,$(filter-out $(FRESH),$(CI_CORNERS)),$(B)/checks/path_change.counter8.$(corner).json)

# One Yosys run writes both mapped netlists. The rule is written out for each corner, because make
# does not remake a missing target of a pattern rule with two targets once it has found the other.
# TMPDIR is kept short because Yosys abc hangs on a long one when TERM is unset or dumb.
define counter8_map
$(COUNTER8_BUILD)/$(1)/mapped.v $(COUNTER8_BUILD)/$(1)/mapped.json &: $(B)/lib/$(1).lib $(COUNTER8)/counter8.v \
		$(COUNTER8)/synth.tcl $(PATHS_SOURCES) | $(PACKAGES)
	TMPDIR=/tmp $(PATHS) --stage map $(1)
endef

$(foreach corner,$(sort $(CORNERS) $(CI_CORNERS)),$(eval $(call counter8_map,$(corner))))

$(COUNTER8_BUILD)/%/sta.txt: $(COUNTER8_BUILD)/%/mapped.v $(B)/lib/%.lib $(COUNTER8)/counter8.sdc sta/path.tcl \
		$(PATHS_SOURCES) | $(PACKAGES)
	$(PATHS) --stage sta $*

# the bench includes the counter's cells as the corner's netlists
$(B)/checks/path.counter8.%.json: $(COUNTER8_BUILD)/%/sta.txt $(COUNTER8_BUILD)/%/mapped.json $(B)/lib/%.lib \
		$(foreach cell,$(COUNTER8_CELLS),$(B)/netlists/%/$(PREFIX)$(cell).sp) $(COUNTER8)/counter8.sdc \
		$(BENCH_SOURCES) | $(PACKAGES)
	$(PATHS) $*

$(B)/checks/path_change.counter8.%.json: $(B)/checks/path.counter8.$(FRESH).json $(B)/checks/path.counter8.%.json \
		$(PATHS_SOURCES) | $(PACKAGES)
	$(PATHS) --stage change $*

# the kit's tt library and ours read together, every instance linked to ours and timed from it
.PHONY: check-mix

check-mix: $(foreach corner,$(CI_CORNERS),$(B)/checks/mix.counter8.$(corner).json)

$(B)/checks/mix.counter8.%.json: $(B)/lib/%.lib $(COUNTER8_BUILD)/%/mapped.v $(COUNTER8)/counter8.sdc sta/mix.tcl \
		rageflop/checks/mixing.py signoff/pending | $(PACKAGES)
	$(PYTHON) -m rageflop.checks.mixing $* --design counter8 --build $(B)
