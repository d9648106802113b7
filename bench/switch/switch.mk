# On-resistance and capacitance of the extracted switches at the sizing
# point and the fast point (outside CI)
switch_default_goal := $(.DEFAULT_GOAL)
SWITCH_CELLS := switch_top switch_series switch_input switch_dac switch_reset switch_cmfb \
  switch_dac2 switch_dac4 switch_dac8 switch_dac16 switch_dac32 switch_top2 switch_series2 switch_input2 \
  switch_common2
SWITCH_CORNERS := ss_high ff_low
SWITCH_LOGS := $(foreach corner,$(SWITCH_CORNERS),$(foreach cell,$(SWITCH_CELLS),build/switch_ron/$(corner)/$(cell)/ron.log))

.PHONY: switch-ron
.NOTPARALLEL: switch-ron

switch-ron: $(SWITCH_LOGS) $(foreach cell,$(SWITCH_CELLS),build/extracted/$(cell).spice)
	tclsh bench/switch/ron.tcl build/switch_ron build/extracted

build/extracted/switch_%.spice: build/mag/switch_%.mag netlist/switch_%.spice signoff/primitives.toml
	$(SIGNOFF) extract signoff/primitives.toml switch_$*

# The deck reads the corner from header.spice (the probes' header) and the
# cell from dut.spice, which also names one active NMOS finger with its
# drain on A for the hand check. The switches are extracted with wire
# resistance, so a node of the netlist may be a piece NET__n of its net.
define switch_ron_rule
build/switch_ron/$(1)/%/ron.log: bench/switch/ron.spice build/extracted/%.spice bench/switch/switch.mk
	@rm -rf $$(@D)
	@mkdir -p $$(@D)
	@printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $$(@D)/.spiceinit
	@$$(call probe_header,$(1),$$(@D)/header.spice)
	@{ echo '.include ../../../extracted/$$*.spice'; \
	  echo '.subckt dut A B CK CKB VDD VSS'; \
	  echo 'x1 A B CK CKB VDD VSS $$*'; \
	  echo '.ends'; \
	  awk '$$$$6 == "sky130_fd_pr__nfet_01v8_lvt" && $$$$2 ~ /^A(__|$$$$)/ && $$$$3 ~ /^CK(__|$$$$)/ \
	    { print ".control"; print "set finger = " tolower($$$$1); print ".endc"; found = 1; exit } \
	    END { exit !found }' build/extracted/$$*.spice; } > $$(@D)/dut.spice \
	  || { echo "switch_ron: no NMOS finger with its drain on A in build/extracted/$$*.spice"; exit 1; }
	@echo 'ngspice: $$* at $(1)'
	@cd $$(@D) && ngspice -b ../../../../bench/switch/ron.spice > ron.log.part 2>&1 \
	  || { tail -20 ron.log.part; exit 1; }
	@mv $$(@D)/ron.log.part $$@
endef
$(foreach corner,$(SWITCH_CORNERS),$(eval $(call switch_ron_rule,$(corner))))

.DEFAULT_GOAL := $(switch_default_goal)
