# shift4 path check, included by the top Makefile

SHIFT4 = designs/shift4
SHIFT4_BUILD = $(B)/designs/shift4
PATHS = $(PYTHON) -m rageflop.paths --design shift4 --build $(B)
PATHS_SOURCES = $(wildcard rageflop/paths/*.py)

.PHONY: check-paths

check-paths: $(foreach corner,$(CI_CORNERS),$(B)/checks/path.shift4.$(corner).json) \
	$(foreach corner,$(filter-out $(FRESH),$(CI_CORNERS)),$(B)/checks/path_change.shift4.$(corner).json)

# One Yosys run writes both mapped netlists. The rule is written out for each corner, because make
# does not remake a missing target of a pattern rule with two targets once it has found the other.
# TMPDIR is kept short because Yosys abc hangs on a long one when TERM is unset or dumb.
define shift4_map
$(SHIFT4_BUILD)/$(1)/mapped.v $(SHIFT4_BUILD)/$(1)/mapped.json &: $(B)/lib/$(1).lib $(SHIFT4)/shift4.v \
		$(SHIFT4)/synth.tcl $(PATHS_SOURCES) | $(PACKAGES)
	TMPDIR=/tmp $(PATHS) --stage map $(1)
endef

$(foreach corner,$(sort $(CORNERS) $(CI_CORNERS)),$(eval $(call shift4_map,$(corner))))

$(SHIFT4_BUILD)/%/sta.txt: $(SHIFT4_BUILD)/%/mapped.v $(B)/lib/%.lib $(SHIFT4)/shift4.sdc sta/path.tcl \
		$(PATHS_SOURCES) | $(PACKAGES)
	$(PATHS) --stage sta $*

# the bench includes every cell of the library as the corner's netlist
$(B)/checks/path.shift4.%.json: $(SHIFT4_BUILD)/%/sta.txt $(SHIFT4_BUILD)/%/mapped.json $(B)/lib/%.lib \
		$(foreach cell,$(CELLS),$(B)/netlists/%/$(PREFIX)$(cell).sp) $(SHIFT4)/shift4.sdc decks/path.sp.j2 \
		$(PATHS_SOURCES) rageflop/spice/ngspice.py | $(PACKAGES)
	$(PATHS) $*

$(B)/checks/path_change.shift4.%.json: $(B)/checks/path.shift4.$(FRESH).json $(B)/checks/path.shift4.%.json \
		$(PATHS_SOURCES) | $(PACKAGES)
	$(PATHS) --stage change $*
