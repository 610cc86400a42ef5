# ------------------------------------------------------------------------------
# layout.mk                OTA core layout and its picture
# ------------------------------------------------------------------------------

PYTHON_EXE  ?= python3
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
OTA_GDS     := build/layout/ota.gds
OTA_PNG     := doc/ota_layout.png

.PHONY: layout layout-png

layout: $(OTA_GDS)

$(OTA_GDS): layout/ota.py spice/ota.spice
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_KIT) $(PYTHON_EXE) layout/ota.py $@

# the picture is committed, so it is made on request only
layout-png: $(OTA_GDS)
	$(PYTHON_EXE) layout/render.py $(OTA_GDS) $(OTA_PNG) 1000
