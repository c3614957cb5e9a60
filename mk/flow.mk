# lpw_control through the stock ORFS flow, and a picture of the routed block

FLOW_WORK := build/flow
FLOW_GDS := $(FLOW_WORK)/results/ihp-sg13g2/lpw_control/base/6_final.gds
FLOW_SOURCES := rtl/lpw_control.sv rtl/lpw_clock_gate.sv flow/lpw_clock_gate.sv flow/config.mk flow/constraint.sdc $(wildcard flow/*.tcl) flow/run.sh flow/metrics.py

.PHONY: flow flow-picture

# always a fresh run, with its figures
flow:
	bash flow/run.sh $(FLOW_WORK)

$(FLOW_GDS): $(FLOW_SOURCES)
	bash flow/run.sh $(FLOW_WORK)

flow-picture: $(FLOW_GDS)
	$(KLAYOUT) -rd gds=$(FLOW_GDS) -rd png=doc/lpw_control_layout.png -rd size=600x400 -r layout/picture.py
