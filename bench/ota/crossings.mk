# The OTA benches at the crossings of the specification's ranges: slow
# transistors with low passives, fast with high, and the skewed corners
# (outside CI). A point is PROCESS_RES_TEMP_VDD.
crossings_default_goal := $(.DEFAULT_GOAL)
CROSSING_POINTS := ss_low_125_1.98 ff_high_-40_1.62 ff_high_125_1.62 \
  sf_high_-40_1.62 sf_high_-40_1.98 sf_low_125_1.62 sf_low_125_1.98 \
  fs_high_-40_1.62 fs_high_-40_1.98 fs_low_125_1.62 fs_low_125_1.98
CROSSING_RUNS := $(foreach cell,ota ota2,$(foreach bench,ac step,$(foreach point,$(CROSSING_POINTS),\
  build/crossings/$(cell)/$(bench)/$(point)/command.log)))

.PHONY: crossings
crossings: $(CROSSING_RUNS)
	tclsh bench/ota/crossings.tcl build/crossings $(CROSSING_POINTS) | tee build/crossings/report.md

build/extracted/ota.spice build/extracted/ota2.spice &: build/mag/ota.mag netlist/ota.spice netlist/ota2.spice
	$(SIGNOFF) extract signoff/stage1.toml ota ota2

# CELL/BENCH/POINT; a failed bench leaves its log for the report, which refuses it
crossing_part = $(word $(1),$(subst /, ,$(2)))
build/crossings/%/command.log: build/extracted/ota.spice build/extracted/ota2.spice bench/ota/ota.tcl bench/point.tcl \
  bench/common.tcl
	@rm -rf $(@D)
	tclsh bench/point.tcl $(@D) $(subst _, ,$(call crossing_part,3,$*)) \
	  build/extracted/$(call crossing_part,1,$*).spice \
	  tclsh bench/ota/ota.tcl $(call crossing_part,2,$*) $(call crossing_part,1,$*) > /dev/null || true
	@test -s $@

.DEFAULT_GOAL := $(crossings_default_goal)
