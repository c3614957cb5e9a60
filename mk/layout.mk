# lpw_core layout: GDS for signoff and a picture for the documents

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT_SOURCES := $(wildcard layout/*.py)

.PHONY: layout

layout: build/gds/lpw_core.gds

build/gds/lpw_core.gds: $(LAYOUT_SOURCES)
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/lpw_core.py
	$(KLAYOUT) -rd gds=build/gds/lpw_core.gds -rd png=doc/lpw_core_layout.png -rd size=640x560 -r layout/picture.py

# wiring capacitance of the main nets, from the last run of the lpw_core configuration
.PHONY: wiring
wiring:
	$(PYTHON) scripts/net_caps.py build/signoff/lipwmfront_core/netlists/lpw_core.spice \
	  pd pd_gate vc xmirror_bst ibias starve trip
