# ============================================================================
# Makefile    Build, benches and sign-off of ikatank
# ============================================================================

SIGNOFF    ?= signoff
CONFIG     := signoff/ikatank.toml
PYTHON     ?= python3
PYTHON_EXE ?= python3
MAGIC      ?= magic
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS   := build/layout/osc_core.gds
CORNERS    := tt ss_cold ss_hot ff_cold ff_hot
REVIEW     := bandchange bandmisuse enpulse enphase

.PHONY: all install build typ corners review mc settle crossings blocks layout layout-gds layout-png flow pn datasheet test
.PHONY: signoff clean

all: build

include logic/logic.mk

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

# Python packages that the project imports
PACKAGES := numpy scipy spicelib matplotlib pytest

install:
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)

build: install logic-cosim layout-gds

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

typ: build
	$(SIGNOFF) sim $(CONFIG) calibrate --corner tt --samples 0

corners: build
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m ikatank.corners --corners "$(CORNERS)"

# ----------------------------------------------------------------------------
# Review runs, outside CI
# ----------------------------------------------------------------------------

mc: build
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m ikatank.mismatch

settle: build
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m ikatank.settle

crossings: build
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m ikatank.crossings

blocks: build
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m ikatank.blocks

# The review cases run at tt unless CORNERS is given on the command line, one
# run at a time. A case that fails to measure does not stop the others, but
# fails the target at the end.
REVIEW_CORNERS := $(if $(filter command line,$(origin CORNERS)),$(CORNERS),tt)

review: build
	@failed=""; \
	for corner in $(REVIEW_CORNERS); do \
	    for bench in $(REVIEW); do \
	        echo "== $$bench at $$corner"; \
	        $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner -j 1 \
	            --out build/review/$$bench/$$corner || failed="$$failed $$bench/$$corner"; \
	    done; \
	done; \
	test -z "$$failed" || { echo "make review: failed:$$failed"; exit 1; }

# ----------------------------------------------------------------------------
# Layout of the core
# ----------------------------------------------------------------------------

# Magic leaves its batch run without an error code when the script fails, so
# the GDS is removed first and must be there afterwards.
layout-gds: $(CORE_GDS)

$(CORE_GDS): layout/osc_core.tcl
	mkdir -p build/layout
	rm -f $(CORE_GDS)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/osc_core.tcl > build/layout/draw.log 2>&1
	@grep "osc_core:" build/layout/draw.log
	@test -s $(CORE_GDS) || { tail -20 build/layout/draw.log; exit 1; }

layout: build
	$(SIGNOFF) run signoff/osc_core.toml
	$(SIGNOFF) sim $(CONFIG) calibrate --corner tt --samples 0

layout-png: layout-gds
	$(PYTHON_EXE) layout/png.py $(CORE_GDS) doc/osc_core_layout.png

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

CORNER ?= ss_hot

pn: build
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/pn/$(CORNER)
	$(PYTHON) -m ikatank.model build/pn/$(CORNER)/spec/model/$(CORNER)/parameters.json --inputs

# ----------------------------------------------------------------------------
# Flow of the calibration logic
# ----------------------------------------------------------------------------

flow:
	bash flow/run.sh

# ----------------------------------------------------------------------------
# Datasheet, a review target outside CI
# ----------------------------------------------------------------------------

REPORT     := build/signoff/ikatank/report.json
MC_SAMPLES := build/mc/samples.csv

# Each run is made only when its results are absent, so an existing sign-off
# run is reused. Both commands exit non-zero when a row is missed. Such a run
# is kept, because the datasheet states the verdict and marks every unmet row.
$(REPORT):
	$(SIGNOFF) run $(CONFIG) || test -f $@

$(MC_SAMPLES):
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m ikatank.mismatch || test -f $@

datasheet: $(REPORT) $(MC_SAMPLES)
	$(PYTHON) -m ikatank.datasheet

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: build
	$(PYTHON) -m pytest -q tests
	bash logic/run_tests.sh

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
