# lpw_core layout: GDS for signoff and a picture for the documents

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT_SOURCES := $(wildcard layout/*.py)

.PHONY: layout

layout: build/gds/lpw_core.gds

build/gds/lpw_core.gds: $(LAYOUT_SOURCES)
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/lpw_core.py
	$(KLAYOUT) -r layout/picture.py
