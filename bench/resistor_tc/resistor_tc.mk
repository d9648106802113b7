# res_xhigh_po segment at tt over temperature, unscaled and scaled (outside CI)
resistor_tc_default_goal := $(.DEFAULT_GOAL)
RESISTOR_TC_TEMPERATURES := -40 27 125

# $(1) log, $(2) figure
resistor_tc_figure = awk '$$1 == "$(2)" && $$2 == "=" { printf "%.8g\n", $$3 }' $(1)

.PHONY: resistor-tc

resistor-tc: build/resistor_tc/figures build/resistor_tc/cell_figures
	@cat $^

# Each run sets its temperature with -D, because the scaled deck holds
# lengths for one temperature only.
build/resistor_tc/figures: bench/resistor_tc/segment.spice bench/resistor_tc.tcl bench/common.tcl \
  bench/resistor_tc/resistor_tc.mk
	@mkdir -p $(@D)
	@rm -f $@ $@.part
	echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' > $(@D)/header.spice
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > $(@D)/.spiceinit
	cp $< $(@D)/segment.spice
	@echo "temperature_c unscaled_ohm scaled_ohm scaled_0p69_ohm" > $@.part
	@for temperature in $(RESISTOR_TC_TEMPERATURES); do \
	  tclsh bench/resistor_tc.tcl $< $(@D)/segment_$$temperature.spice $$temperature || exit 1; \
	  for deck in segment segment_$$temperature; do \
	    echo "ngspice: $$deck at $$temperature C"; \
	    (cd $(@D) && ngspice -D run_temperature=$$temperature -b $$deck.spice > $$deck.$$temperature.log 2>&1) \
	      || { tail -20 $(@D)/$$deck.$$temperature.log; exit 1; }; \
	  done; \
	  unscaled=$$($(call resistor_tc_figure,$(@D)/segment.$$temperature.log,resistance_generic)); \
	  scaled=$$($(call resistor_tc_figure,$(@D)/segment_$$temperature.$$temperature.log,resistance_generic)); \
	  fixed=$$($(call resistor_tc_figure,$(@D)/segment_$$temperature.$$temperature.log,resistance_fixed)); \
	  if [ -z "$$unscaled" ] || [ -z "$$scaled" ] || [ -z "$$fixed" ]; then \
	    echo "resistor-tc: no resistance in the logs at $$temperature C"; exit 1; \
	  fi; \
	  echo "$$temperature $$unscaled $$scaled $$fixed" >> $@.part; \
	done
	@mv $@.part $@

# The extracted xhigh_resistor cell, unscaled and scaled
build/resistor_tc/cell_figures: bench/resistor_tc/cell.spice build/extracted/xhigh_resistor.spice \
  bench/resistor_tc.tcl bench/common.tcl build/resistor_tc/figures
	@rm -f $@ $@.part
	cp $< $(@D)/cell.spice
	@echo "temperature_c cell_unscaled_ohm cell_scaled_ohm" > $@.part
	@for temperature in $(RESISTOR_TC_TEMPERATURES); do \
	  for kind in unscaled scaled; do \
	    if [ $$kind = scaled ]; then \
	      tclsh bench/resistor_tc.tcl build/extracted/xhigh_resistor.spice $(@D)/cell_netlist.spice \
	        $$temperature || exit 1; \
	    else \
	      cp build/extracted/xhigh_resistor.spice $(@D)/cell_netlist.spice; \
	    fi; \
	    (cd $(@D) && ngspice -D run_temperature=$$temperature -b cell.spice > cell_$$kind.$$temperature.log 2>&1) \
	      || { tail -20 $(@D)/cell_$$kind.$$temperature.log; exit 1; }; \
	  done; \
	  unscaled=$$($(call resistor_tc_figure,$(@D)/cell_unscaled.$$temperature.log,resistance_cell)); \
	  scaled=$$($(call resistor_tc_figure,$(@D)/cell_scaled.$$temperature.log,resistance_cell)); \
	  if [ -z "$$unscaled" ] || [ -z "$$scaled" ]; then \
	    echo "resistor-tc: no cell resistance in the logs at $$temperature C"; exit 1; \
	  fi; \
	  echo "$$temperature $$unscaled $$scaled" >> $@.part; \
	done
	@mv $@.part $@

build/extracted/xhigh_resistor.spice: build/mag/xhigh_resistor.mag netlist/xhigh_resistor.spice
	$(SIGNOFF) extract signoff/primitives.toml xhigh_resistor

.DEFAULT_GOAL := $(resistor_tc_default_goal)
