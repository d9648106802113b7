# Keep the default goal of the Makefile that includes this one.
pnp_default_goal := $(.DEFAULT_GOAL)
PNP_CELLS := ringed_pnp ringed_pnp_small

.PHONY: pnp
pnp: build/pnp/pnp_vbe.log
	@grep -E '^[a-z0-9_]+ = ' $<

$(foreach cell,$(PNP_CELLS),build/extracted/$(cell).spice) &: \
  $(foreach cell,$(PNP_CELLS),build/mag/$(cell).mag netlist/$(cell).spice)
	$(SIGNOFF) extract signoff/primitives.toml $(PNP_CELLS)

# ngspice exits 0 after most deck errors, so the log is searched for them as well.
build/pnp/pnp_vbe.log: bench/pnp/pnp_vbe.spice $(foreach cell,$(PNP_CELLS),build/extracted/$(cell).spice)
	@mkdir -p build/pnp
	echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' > build/pnp/header.spice
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > build/pnp/.spiceinit
	cp $< build/pnp/
	cd build/pnp && ngspice -b $(notdir $<) > $(notdir $@) 2>&1 \
	  && ! grep -i -E '^ *error' $(notdir $@) \
	  || { tail -20 $(notdir $@); exit 1; }

.DEFAULT_GOAL := $(pnp_default_goal)
