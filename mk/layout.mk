# ------------------------------------------------------------------------------
# layout.mk                OTA core layout and its picture
# ------------------------------------------------------------------------------

PYTHON_EXE  ?= python3
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
OTA_GDS     := build/layout/ota.gds
OTA_PNG     := doc/ota_layout.png
OTA_MERGED  := build/layout/ota_merged.spice

.PHONY: layout layout-gds layout-png

layout: $(OTA_GDS) $(OTA_MERGED)

# the drawing alone, for signoff/ota.toml, whose layout fault must reach LVS
# and not stop at the extraction that the merged netlist needs
layout-gds: $(OTA_GDS)

$(OTA_GDS): layout/ota.py spice/ota.spice
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_KIT) $(PYTHON_EXE) layout/ota.py $@

# Magic's extraction with the parallel fingers of each device merged, which
# signoff/poicyc.toml simulates
$(OTA_MERGED): $(OTA_GDS) layout/merge_fingers.py signoff/ota.toml
	signoff extract signoff/ota.toml ota
	$(PYTHON) layout/merge_fingers.py build/extracted/ota.spice $@

# the picture is committed, so it is made on request only
layout-png: $(OTA_GDS)
	$(PYTHON_EXE) layout/render.py $(OTA_GDS) $(OTA_PNG) 1000
