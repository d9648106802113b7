# Keep the default goal of the Makefile that includes this one.
probe_default_goal := $(.DEFAULT_GOAL)

PDK_ROOT ?= /opt/pdk
PROBE_LIBRARY := $(PDK_ROOT)/sky130A/libs.tech/combined
PROBE_DECKS := reset_headroom bias_spread switch_cap

# CORNERS
# Process corners with res and cap high or low have no section in the kit's
# library, so they are composed here from its own parameter and model files.
probe_model_files := continuous/models_global continuous/models_fet continuous/models_bjt \
  continuous/models_diodes continuous/models_resistors continuous/models_capacitors

probe_models_ss_high := continuous/parameters_fet_ss continuous/parameters_res_high \
  continuous/parameters_cap_high $(probe_model_files) corners/ss corners/ss/specialized_cells \
  rescap/res_high__cap_high rescap/res_high__cap_high__lin
probe_models_ff_low := continuous/parameters_fet_ff continuous/parameters_res_low \
  continuous/parameters_cap_low $(probe_model_files) corners/ff corners/ff/specialized_cells \
  rescap/res_low__cap_low rescap/res_low__cap_low__lin

probe_conditions_ss_high := -40 1.62 # temperature, supply
probe_conditions_ff_low := 125 1.98
probe_conditions_tt := 27 1.8

# $(1) corner, $(2) header file
probe_header = { \
  $(if $(probe_models_$(1)), \
    echo '.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1'; \
    $(foreach file,$(probe_models_$(1)),echo '.include $(PROBE_LIBRARY)/$(file).spice';), \
    echo '.lib $(PROBE_LIBRARY)/sky130.lib.spice $(1)';) \
  echo '.param temperature=$(word 1,$(probe_conditions_$(1))) supply=$(word 2,$(probe_conditions_$(1)))'; \
  echo '.temp $(word 1,$(probe_conditions_$(1)))'; \
  } > $(2)

# FIGURES
probe_figures_reset_headroom := $(foreach level,800 960 1100, \
  $(foreach name,tail_vds tail_vdsat tail_margin tail_current tail_fraction gm_side gm_id_side, \
  $(name)_$(level)mv))

probe_cores_bias_spread := narrow_plain narrow_tc wide_plain wide_tc
probe_figures_bias_spread := $(foreach core,$(probe_cores_bias_spread), \
  ibranch_$(core) gm_$(core) resistance_$(core))

probe_figures_switch_cap := width_n width_p $(foreach level,800 1100, \
  ron_reference_$(level)mv ron_$(level)mv cap_on_$(level)mv_pf cap_off_$(level)mv_pf)

# $(1) log, $(2) figure names, $(3) prefix for each name
probe_extract = awk -v names='$(strip $(2))' -v prefix='$(3)' ' \
  BEGIN { count = split(names, wanted, " ") } \
  tolower($$0) ~ /^ *error/ { failed = 1; print FILENAME ": " $$0 > "/dev/stderr" } \
  NF == 3 && $$2 == "=" && $$3 ~ /^[-+]?[0-9]+(\.[0-9]*)?(e[-+]?[0-9]+)?$$/ { value[$$1] = $$3 } \
  END { \
    for (i = 1; i <= count; i++) { \
      if (wanted[i] in value) print prefix wanted[i] " = " value[wanted[i]]; \
      else { failed = 1; print FILENAME ": missing figure " wanted[i] > "/dev/stderr" } \
    } \
    exit failed \
  }' $(1)

# $(1) deck, $(2) corner, $(3) log
probe_run = echo 'ngspice: $(1) at $(2)' && (cd build/probe/$(1) \
  && $(call probe_header,$(2),corner.spice) \
  && ngspice -b ../../../bench/probe/$(1).spice > $(3) 2>&1) \
  || { tail -20 build/probe/$(1)/$(3); exit 1; }

build/probe/%/.spiceinit: bench/probe/probe.mk
	@mkdir -p $(@D)
	@printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $@

# RUNS
build/probe/reset_headroom/figures: bench/probe/reset_headroom.spice build/probe/reset_headroom/.spiceinit
	@rm -f $@ $@.part
	@$(call probe_run,reset_headroom,ss_high,reset_headroom.log)
	@$(call probe_extract,$(@D)/reset_headroom.log,$(probe_figures_reset_headroom)) > $@.part
	@mv $@.part $@

build/probe/switch_cap/figures: bench/probe/switch_cap.spice build/probe/switch_cap/.spiceinit
	@rm -f $@ $@.part
	@$(call probe_run,switch_cap,ss_high,switch_cap.log)
	@$(call probe_extract,$(@D)/switch_cap.log,$(probe_figures_switch_cap)) > $@.part
	@mv $@.part $@

# The spread is the ff_low branch current over the ss_high one.
build/probe/bias_spread/figures: bench/probe/bias_spread.spice build/probe/bias_spread/.spiceinit
	@rm -f $@ $@.part
	@$(foreach corner,ss_high ff_low tt,$(call probe_run,bias_spread,$(corner),bias_spread.$(corner).log);)
	@$(foreach corner,ss_high ff_low tt, \
	  $(call probe_extract,$(@D)/bias_spread.$(corner).log,$(probe_figures_bias_spread),$(corner).) >> $@.part &&) true
	@awk '{ print } \
	  $$2 == "=" { split($$1, key, "."); value[key[1], key[2]] = $$3 } \
	  END { \
	    count = split("$(probe_cores_bias_spread)", cores, " "); \
	    for (i = 1; i <= count; i++) \
	      printf "ratio_%s = %.4f\n", cores[i], value["ff_low", "ibranch_" cores[i]] / value["ss_high", "ibranch_" cores[i]] \
	  }' $@.part > $@.spread
	@rm $@.part
	@mv $@.spread $@

# TARGETS
# Decks run one at a time so that ngspice stays on one core.
.PHONY: probe $(addprefix probe-,$(PROBE_DECKS))
.NOTPARALLEL: probe

probe: $(addprefix probe-,$(PROBE_DECKS))

$(addprefix probe-,$(PROBE_DECKS)): probe-%: build/probe/%/figures
	@echo "$*:"
	@sed 's/^/  /' $<

.DEFAULT_GOAL := $(probe_default_goal)
