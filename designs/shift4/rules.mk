# shift4 path check, included by the top Makefile

SHIFT4 = designs/shift4
SHIFT4_BUILD = $(B)/designs/shift4
PATHS = $(PYTHON) -m rageflop.paths --design shift4 --build $(B)

.PHONY: check-paths

check-paths: $(foreach corner,$(CI_CORNERS),$(B)/checks/path.shift4.$(corner).json) \
	$(foreach corner,$(filter-out $(FRESH),$(CI_CORNERS)),$(B)/checks/path_change.shift4.$(corner).json)

# TMPDIR is kept short because Yosys abc hangs on a long one when TERM is unset or dumb.
$(SHIFT4_BUILD)/%/mapped.v: $(B)/lib/%.lib $(SHIFT4)/shift4.v $(SHIFT4)/synth.tcl rageflop/paths.py
	TMPDIR=/tmp $(PATHS) --stage map $*

$(SHIFT4_BUILD)/%/sta.txt: $(SHIFT4_BUILD)/%/mapped.v $(SHIFT4)/shift4.sdc sta/path.tcl
	$(PATHS) --stage sta $*

$(B)/checks/path.shift4.%.json: $(SHIFT4_BUILD)/%/sta.txt decks/path.sp.j2 rageflop/paths.py
	$(PATHS) $*

$(B)/checks/path_change.shift4.%.json: $(B)/checks/path.shift4.$(FRESH).json $(B)/checks/path.shift4.%.json
	$(PATHS) --stage change $*
