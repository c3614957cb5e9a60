# datasheet tables and plots, from a whole run, a schematic run and the model's transfer curve

DATASHEET_RUN ?= build/signoff/lipwmfront
SCHEMATIC_RUN ?= build/runs/schematic
SWITCH_RUN := build/signoff/lipwmfront.sim.switch_leakage

.PHONY: datasheet schematic-run

# the spec rows on the schematic of lpw_core, kept apart from the whole run
schematic-run: all
	$(SIGNOFF) run $(CONFIG) -D core_layout= --only spec
	rm -rf $(SCHEMATIC_RUN) && mkdir -p $(dir $(SCHEMATIC_RUN))
	cp -a build/signoff/lipwmfront $(SCHEMATIC_RUN)
	$(call record_commit,$(SCHEMATIC_RUN)/run_commit)

datasheet: all
	$(SIGNOFF) sim $(CONFIG) switch_leakage --corner ff_1p32v_70c
	$(call record_commit,$(SWITCH_RUN)/run_commit)
	$(PYTHON) scripts/datasheet.py --run $(DATASHEET_RUN) --schematic $(SCHEMATIC_RUN) \
	  --curve doc/records/transfer_curve.csv \
	  --histogram doc/records/histogram_1n.csv --switch $(SWITCH_RUN)
