# The shortest bench of each block at the crossings of the specification's
# ranges, where transistors and passives go opposite ways (outside CI). A
# point is PROCESS_RES_TEMP_VDD, and a bench carries its name in
# signoff/stage1.toml. Run it with make -j3 crossings.
crossings_default_goal := $(.DEFAULT_GOAL)
CROSSING_POINTS := ss_low_125_1.98 ff_high_-40_1.62 ff_high_125_1.62 \
  sf_high_-40_1.62 sf_high_-40_1.98 sf_low_125_1.62 sf_low_125_1.98 \
  fs_high_-40_1.62 fs_high_-40_1.98 fs_low_125_1.62 fs_low_125_1.98
CROSSING_BENCHES := bias_startup ota_ac ota_step ota2_ac ota2_step integrator1_transfer integrator2_transfer \
  settle supply

# BENCHES
crossing_cell_bias_startup := cgm_bias
crossing_command_bias_startup := tclsh bench/bias/startup.tcl cgm_bias 'VDD VSS VBN VCN VBP VCP' vgn x1 VSS
crossing_script_bias_startup := bench/bias/startup.tcl
crossing_cell_ota_ac := ota
crossing_command_ota_ac := tclsh bench/ota/ota.tcl ac ota
crossing_cell_ota_step := ota
crossing_command_ota_step := tclsh bench/ota/ota.tcl step ota
crossing_cell_ota2_ac := ota2
crossing_command_ota2_ac := tclsh bench/ota/ota.tcl ac ota2
crossing_cell_ota2_step := ota2
crossing_command_ota2_step := tclsh bench/ota/ota.tcl step ota2
crossing_script_ota_ac := bench/ota/ota.tcl
crossing_script_ota_step := bench/ota/ota.tcl
crossing_script_ota2_ac := bench/ota/ota.tcl
crossing_script_ota2_step := bench/ota/ota.tcl
crossing_cell_integrator1_transfer := integrator1
crossing_command_integrator1_transfer := tclsh bench/integrator/transfer.tcl integrator1
crossing_cell_integrator2_transfer := integrator2
crossing_command_integrator2_transfer := tclsh bench/integrator/transfer.tcl integrator2
crossing_script_integrator1_transfer := bench/integrator/transfer.tcl
crossing_script_integrator2_transfer := bench/integrator/transfer.tcl
crossing_cell_settle := stage1
crossing_command_settle := tclsh bench/stage1/settle.tcl
crossing_script_settle := bench/stage1/settle.tcl bench/stage1/stage1.tcl
crossing_cell_supply := stage1
crossing_command_supply := tclsh bench/stage1/supply.tcl
crossing_script_supply := bench/stage1/supply.tcl bench/stage1/stage1.tcl $(wildcard model/*.py)

CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach point,$(CROSSING_POINTS),\
  build/crossings/$(bench)/$(point)/command.log))

# What the runs are made from, for the build's name in the report
CROSSING_SOURCES := layout netlist bench model signoff Makefile

.PHONY: crossings
crossings: $(CROSSING_RUNS) bench/crossings.tcl signoff/stage1.toml signoff/stage1.limits.toml
	@build="commit $$(git rev-parse --short HEAD)"; \
	test -z "$$(git status --porcelain --untracked-files=no -- $(CROSSING_SOURCES))" || build="$$build with changes"; \
	status=0; \
	tclsh bench/crossings.tcl build/crossings signoff/stage1.toml "$$build" $(CROSSING_POINTS) \
	  > build/crossings/report.md || status=1; \
	cp build/crossings/report.md doc/crossings.md; \
	cat doc/crossings.md; \
	exit $$status

# EXTRACTION
build/extracted/ota.spice build/extracted/ota2.spice &: build/mag/ota.mag netlist/ota.spice netlist/ota2.spice
	$(SIGNOFF) extract signoff/stage1.toml ota ota2

build/extracted/integrator2.spice: build/mag/integrator2.mag netlist/integrator2.spice
	$(SIGNOFF) extract signoff/stage1.toml integrator2

# RUNS
# A failed bench leaves its log for the report, which refuses it.
define crossing_rule
build/crossings/$(1)/%/command.log: build/extracted/$(crossing_cell_$(1)).spice $(crossing_script_$(1)) \
  bench/point.tcl bench/common.tcl
	@rm -rf $$(@D)
	tclsh bench/point.tcl $$(@D) $$(subst _, ,$$*) $$< $(crossing_command_$(1)) > /dev/null || true
	@test -s $$@
endef
$(foreach bench,$(CROSSING_BENCHES),$(eval $(call crossing_rule,$(bench))))

.DEFAULT_GOAL := $(crossings_default_goal)
