# Characterisation of the cascode mirror at tt, 27 C, 1.8 V (outside CI)
mirror_default_goal := $(.DEFAULT_GOAL)
MIRROR_DECKS := mirror_dc mirror_op

.PHONY: mirror
mirror: $(foreach deck,$(MIRROR_DECKS),build/mirror/$(deck).log)
	@grep -h " = " $^

build/extracted/cascode_mirror.spice: build/mag/cascode_mirror.mag netlist/cascode_mirror.spice
	$(SIGNOFF) extract signoff/primitives.toml cascode_mirror

build/mirror/%.log: bench/mirror/%.spice build/extracted/cascode_mirror.spice
	@mkdir -p build/mirror
	echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' > build/mirror/header.spice
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > build/mirror/.spiceinit
	cp $< build/mirror/
	cd build/mirror && ngspice -b $(notdir $<) > $(notdir $@) 2>&1 \
	  || { tail -20 $(notdir $@); exit 1; }

.DEFAULT_GOAL := $(mirror_default_goal)
