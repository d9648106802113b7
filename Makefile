PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF ?= signoff
PYTHON ?= python3

# CELLS
# Each layout script builds the cells listed under its name, and the parts
# listed under it as .mag files only.
SCRIPTS := guard_ring_p guard_ring_n centroid_pair cascode_mirror xhigh_resistor ringed_pnp nd_resistor \
  mim_array switch inverter capacitors dac5 diode cgm_bias ota integrator stage1
cells_guard_ring_p := guard_ring_p guard_ring_p_wide guard_ring_p_narrow
cells_guard_ring_n := guard_ring_n guard_ring_n_wide guard_ring_n_narrow
cells_centroid_pair := centroid_pair centroid_pair_p
cells_cascode_mirror := cascode_mirror cascode_mirror_p
cells_xhigh_resistor := xhigh_resistor xhigh_resistor_narrow
cells_ringed_pnp := ringed_pnp ringed_pnp_small
cells_mim_array := mim_array
cells_switch := switch switch_top switch_series switch_input switch_dac switch_reset \
  switch_cmfb switch_dac2 switch_dac4 switch_dac8 switch_dac16 switch_dac32 switch_top2 switch_series2 \
  switch_input2 switch_common2
cells_inverter := inverter
cells_diode := diode_p diode_n antenna_diode
parts_capacitors := ci1 cs2 ci2 cmfb_cc cmfb_cr
cells_dac5 := dac5
cells_nd_resistor := nd_resistor nd_resistor_wide
cells_cgm_bias := cgm_bias
cells_ota := ota ota2
deps_ota := build/mag/cgm_bias.mag
cells_integrator := integrator1 integrator2
# The integrators read their netlists and every part's ports
deps_integrator := build/mag/ota.mag build/mag/ota2.mag build/mag/dac5.mag build/mag/inverter.mag build/mag/antenna_diode.mag \
  $(foreach cell,$(cells_switch),build/mag/$(cell).mag) $(foreach part,$(parts_capacitors),build/mag/$(part).mag) \
  $(wildcard netlist/*.spice)
cells_stage1 := stage1
deps_stage1 := build/mag/integrator1.mag build/mag/integrator2.mag netlist/stage1.spice netlist/integrator1.spice \
  netlist/integrator2.spice
CELLS := $(foreach script,$(SCRIPTS),$(cells_$(script)))
PARTS := $(foreach script,$(SCRIPTS),$(parts_$(script)))

# Cells that hold a MOS device, a pnp or an xhigh_po resistor
RING_CHECK_CELLS := $(cells_centroid_pair) $(cells_cascode_mirror) $(cells_xhigh_resistor) \
  $(cells_ringed_pnp) $(cells_nd_resistor) $(cells_switch) $(cells_inverter) $(cells_diode) $(cells_cgm_bias) \
  $(cells_ota) $(cells_integrator) $(cells_stage1)

# Block cells for Magic's antenna check
ANTENNA_CELLS := $(cells_cgm_bias) $(cells_ota) $(cells_dac5) $(cells_integrator) $(cells_stage1)

LAYOUT := layout/nookcell.tcl $(wildcard layout/nookcell/*.tcl) layout/build.tcl bench/common.tcl
views = build/mag/$(1).mag build/gds/$(1).gds build/lef/$(1).lef build/flat/$(1).mag

.PHONY: all layouts test check signoff ringcheck antenna lef pending clean model-analysis bias-spread gm-id ota-hand dac-hand
.DELETE_ON_ERROR:

all: layouts

layouts: $(foreach cell,$(CELLS),$(call views,$(cell))) $(foreach part,$(PARTS),build/mag/$(part).mag)

define layout_rule
$(foreach cell,$(cells_$(1)),$(call views,$(cell))) $(foreach part,$(parts_$(1)),build/mag/$(part).mag) &: \
  layout/$(1).tcl $(LAYOUT) $(deps_$(1))
	@mkdir -p build/log
	NOOKCELL_SCRIPT=$$< $(MAGIC) layout/build.tcl > build/log/$(1).log 2>&1 \
	  || { tail -20 build/log/$(1).log; exit 1; }
endef
$(foreach script,$(SCRIPTS),$(eval $(call layout_rule,$(script))))

# gm/ID against gate capacitance of the input device (outside CI)
gm-id:
	@mkdir -p build/ota
	{ echo '.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1'; \
	  for file in continuous/parameters_fet_ss continuous/parameters_res_high continuous/parameters_cap_high \
	    continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
	    continuous/models_resistors continuous/models_capacitors corners/ss corners/ss/specialized_cells \
	    rescap/res_high__cap_high rescap/res_high__cap_high__lin; do \
	    echo ".include $(PDK_ROOT)/sky130A/libs.tech/combined/$$file.spice"; done; \
	  echo '.temp -40'; } > build/ota/header.spice
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > build/ota/.spiceinit
	cp bench/ota/gm_id.spice build/ota/
	cd build/ota && ngspice -b gm_id.spice 2>&1 | grep '^length' | tee gm_id.txt

# Operating point of the OTA for the hand checks (outside CI)
ota-hand:
	@mkdir -p build/ota_hand
	echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' > build/ota_hand/header.spice
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > build/ota_hand/.spiceinit
	cp bench/ota/hand.spice build/ota_hand/
	cd build/ota_hand && ngspice -b hand.spice 2>&1 | grep ' = '

# Bit capacitance of the extracted dac5 by AC current, against dac_ratio (outside CI)
build/extracted/dac5.spice: build/mag/dac5.mag netlist/dac5.spice
	$(SIGNOFF) extract signoff/stage1.toml dac5

dac-hand: build/extracted/dac5.spice
	@mkdir -p build/dac_hand
	echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' > build/dac_hand/header.spice
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > build/dac_hand/.spiceinit
	cp bench/dac/hand.spice build/dac_hand/
	cd build/dac_hand && ngspice -b hand.spice 2>&1 | grep ' fF'
	tclsh bench/ratio/dac_ratio.tcl netlist/dac5.spice $< | grep '^\* group'

# Bias spread of the extracted cgm_bias over corners (outside CI)
build/extracted/cgm_bias.spice: build/mag/cgm_bias.mag netlist/cgm_bias.spice
	$(SIGNOFF) extract signoff/stage1.toml cgm_bias

bias-spread: build/extracted/cgm_bias.spice
	tclsh bench/bias/spread.tcl $< build/bias_spread 2

# Copies the LEF just built over the committed views.
lef: layouts
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) lef/

include bench/probe/probe.mk
include bench/mirror/mirror.mk
include bench/pnp/pnp.mk
include bench/resistor_tc/resistor_tc.mk
include bench/switch/switch.mk
include bench/crossings.mk
include views/views.mk

# CHECKS
ringcheck: $(foreach cell,$(RING_CHECK_CELLS),build/flat/$(cell).mag)
	tclsh check/ring.tcl $^

antenna: $(foreach cell,$(ANTENNA_CELLS),build/flat/$(cell).mag)
	tclsh check/antenna.tcl $^

test: layouts
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	$(PYTHON) -m pytest -q tests/model || status=1; \
	exit $$status

# Figures of the behavioural model for doc/model.md (outside CI)
model-analysis:
	@mkdir -p build/model
	$(PYTHON) -m model.sndr > build/model/figures.txt
	$(PYTHON) -m model.analysis table1 > build/model/table1.md
	$(PYTHON) -m model.analysis sensitivity > build/model/sensitivity.md
	$(PYTHON) -m model.analysis montecarlo --runs 40 > build/model/montecarlo.txt
	$(PYTHON) -m model.analysis bins > build/model/bins.txt
	@cat build/model/figures.txt build/model/table1.md build/model/sensitivity.md
	@tail -2 build/model/montecarlo.txt

signoff: layouts
	status=0; \
	for config in primitives stage1; do \
	  $(SIGNOFF) run signoff/$$config.toml || status=1; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

# Every part runs even when an earlier one fails, so that CI prints all of it.
check: layouts
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	$(PYTHON) -m pytest -q tests/model || status=1; \
	$(MAKE) --no-print-directory ringcheck || status=1; \
	$(MAKE) --no-print-directory antenna || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
