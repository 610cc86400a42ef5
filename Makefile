# ------------------------------------------------------------------------------
# Makefile                 poicyc builds, benches and sign-off
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/poicyc.toml
CORNER  ?= tt
JOBS    ?= $(shell nproc)

.PHONY: all test demo rtl rtl-test pytest signoff signoff-ota pending sim residue-probe boot-stress first-conversion idle-conversion phase-gen trim-transistors tools clean

all: rtl

rtl: build/rtl/poicyc_sequencer.vvp

include mk/rtl.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk

# ==============================================================================
# Tools
# ==============================================================================
TOOLS := ngspice iverilog vvp signoff openroad yosys klayout $(PYTHON)

tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed; run .ci/run or install it" >&2; exit 1; }; \
	done
	@test -f /usr/local/lib/ngspice/ivlng.so || test -f /usr/lib/ngspice/ivlng.so || \
	  { echo "error: ngspice's ivlng.so (d_cosim for Icarus) is missing" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "error: PDK_ROOT does not hold ihp-sg13g2" >&2; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db, klayout.lay" 2>/dev/null || { echo "error: $(PYTHON_EXE) has no klayout module" >&2; exit 1; }

# ==============================================================================
# Tests
# ==============================================================================
pytest:
	cd python && $(PYTHON) -m pytest -q

test: tools rtl rtl-test pytest signoff signoff-ota pending

signoff: tools rtl layout
	@set -o pipefail; signoff run $(CONFIG) -j $(JOBS) | tee build/signoff.log; \
	  tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "error: sign-off failed" >&2; exit 1; }

signoff-ota: tools layout
	@set -o pipefail; signoff run signoff/ota.toml -j $(JOBS) | tee build/signoff-ota.log; \
	  tail -n 1 build/signoff-ota.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "error: OTA sign-off failed" >&2; exit 1; }

pending:
	@echo "== signoff/pending"; cat signoff/pending

# ==============================================================================
# Runs
# ==============================================================================
demo: tools rtl layout
	signoff sim $(CONFIG) demo --corner tt -j 1 --out build/demo
	@echo "== conversion at tt"; cat build/demo/spec/demo/tt/codes.txt

sim: tools rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j 2

residue-probe: tools
	signoff sim $(CONFIG) residue_probe --schematic --corner slow,slow_cold -j 2

boot-stress: tools
	signoff sim $(CONFIG) boot_stress --corner fast -j 1

first-conversion: tools rtl
	signoff sim $(CONFIG) first_conversion --corner tt -j 1

idle-conversion: tools rtl
	signoff sim $(CONFIG) idle_conversion --corner tt -j 1

phase-gen: tools rtl
	signoff sim $(CONFIG) phase_gen --corner tt,slow,slow_cold,fast -j 4

# signoff sim takes no single mismatch sample, so samples 1 and 2 run side by
# side, one core each
trim-transistors: tools rtl layout
	signoff sim $(CONFIG) trim_transistors --corner tt --samples 2 -j 2 --out build/trim-transistors

clean:
	rm -rf build
