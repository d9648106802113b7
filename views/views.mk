# Hand-over views: the symbol checked against the netlist and the LEF, the
# OSDI integrator model checked against the extracted integrator1, and the
# datasheet of the last signoff run (outside CI)
views_default_goal := $(.DEFAULT_GOAL)
VIEWS := build/views
VIEWS_POINT := tt nom 27 1.8

.PHONY: views views-symbol views-model datasheet
.NOTPARALLEL: views

views: views-symbol views-model datasheet

# SYMBOL
views-symbol: $(VIEWS)/symbol/stage1.sym
	@cmp -s views/stage1.sym $< || { echo "views/stage1.sym is not the generator's output for netlist/stage1.spice: cp $< views/"; exit 1; }
	tclsh check/symbol.tcl views/stage1.sym netlist/stage1.spice lef/stage1.lef $(VIEWS)/symbol/check

$(VIEWS)/symbol/stage1.sym: netlist/stage1.spice views/symbol.tcl
	tclsh views/symbol.tcl netlist/stage1.spice $@

# INTEGRATOR MODEL
build/extracted/integrator1.spice: build/mag/integrator1.mag netlist/integrator1.spice
	$(SIGNOFF) extract signoff/stage1.toml integrator1

build/extracted/stage1.spice: build/mag/stage1.mag netlist/stage1.spice
	$(SIGNOFF) extract signoff/stage1.toml stage1

$(VIEWS)/transfer/transfer.json: build/extracted/integrator1.spice bench/integrator/transfer.tcl bench/common.tcl
	@rm -rf $(@D)
	tclsh bench/point.tcl $(@D) $(VIEWS_POINT) $< tclsh bench/integrator/transfer.tcl integrator1

$(VIEWS)/settle/command.log: build/extracted/stage1.spice bench/stage1/settle.tcl bench/stage1/stage1.tcl bench/common.tcl
	@rm -rf $(@D)
	tclsh bench/point.tcl $(@D) $(VIEWS_POINT) $< tclsh bench/stage1/settle.tcl

$(VIEWS)/model/integrator_table.vams: $(VIEWS)/transfer/transfer.json $(VIEWS)/settle/command.log views/integrator_table.tcl
	tclsh views/integrator_table.tcl $(VIEWS)/transfer/transfer.json $(VIEWS)/settle/command.log $@

$(VIEWS)/model/integrator.osdi: views/integrator.va $(VIEWS)/model/integrator_table.vams
	openvaf -I $(@D) views/integrator.va -o $@

views-model: $(VIEWS)/model/integrator.osdi build/extracted/integrator1.spice bench/integrator/model.tcl
	@rm -rf $(VIEWS)/check
	tclsh bench/point.tcl $(VIEWS)/check $(VIEWS_POINT) build/extracted/integrator1.spice \
	  tclsh bench/integrator/model.tcl $(VIEWS)/model/integrator.osdi

# DATASHEET
# The spec tables of the last signoff run are copied with signoff/pending
# into doc/datasheet_run, and the datasheet is generated from that copy.
datasheet:
	tclsh views/datasheet.tcl copy build/signoff/stage1 signoff/stage1.toml signoff/pending doc/datasheet_run
	tclsh views/datasheet.tcl write doc/datasheet_run doc/datasheet.md

.DEFAULT_GOAL := $(views_default_goal)
