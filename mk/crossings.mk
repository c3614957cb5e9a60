# Crossings of the specification's ranges, run once outside CI:
# make crossings NETLIST=schematic, or NETLIST=extracted once lpw_core is drawn

NETLIST ?= extracted
CROSSINGS_DIR := build/crossings/$(NETLIST)
SIM_FLAGS := $(if $(filter schematic,$(NETLIST)),--schematic,)

# each crossing starts from a locked corner and moves one variable
CROSSING_ss_1p32v_0c := --corner ss_1p08v_0c --at vdd=1.32
CROSSING_ss_1p08v_70c := --corner ss_1p08v_0c --at temp=70
CROSSING_ff_1p08v_70c := --corner ff_1p32v_70c --at vdd=1.08
CROSSING_ff_1p32v_0c := --corner ff_1p32v_70c --at temp=0
CROSSING_tt_70c := --corner tt --at temp=70
CROSSINGS := ss_1p32v_0c ss_1p08v_70c ff_1p08v_70c ff_1p32v_0c tt_70c
SWING_CORNERS := ss_1p08v_0c ff_1p32v_70c

# one bench at one point; its logs are kept before the next run empties the folder
define crossing_run
	$(SIGNOFF) sim $(CONFIG) $(1) $(2) $(SIM_FLAGS) > $(CROSSINGS_DIR)/$(1).$(3).txt; echo "exit status $$?" >> $(CROSSINGS_DIR)/$(1).$(3).txt
	mkdir -p $(CROSSINGS_DIR)/$(1)/$(3)
	cd build/signoff/lipwmfront.sim.$(1)/spec/$(1) && for run in *; do \
	  mkdir -p $(CURDIR)/$(CROSSINGS_DIR)/$(1)/$(3)/$$run && cp $$run/run.log $(CURDIR)/$(CROSSINGS_DIR)/$(1)/$(3)/$$run/; done

endef

.PHONY: crossings

crossings: all
	rm -rf $(CROSSINGS_DIR)
	mkdir -p $(CROSSINGS_DIR)
	$(call record_commit,$(CROSSINGS_DIR)/commit)
	$(foreach crossing,$(CROSSINGS),$(foreach bench,transfer reset_loop,$(call crossing_run,$(bench),$(CROSSING_$(crossing)),$(crossing))))
	$(foreach corner,$(SWING_CORNERS),$(call crossing_run,swing,--corner $(corner) --samples 40,$(corner)))
	$(PYTHON) scripts/crossings.py $(CROSSINGS_DIR) signoff/lipwmfront.limits.toml $(NETLIST) > doc/crossings_$(NETLIST).rst
