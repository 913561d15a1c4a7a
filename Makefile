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
CORE_SPICE := build/extracted/osc_core.spice
CORE_NET   := build/extracted/osc_core_merged.spice
CORNERS    := tt ss_cold ss_hot ff_cold ff_hot
COMMA      := ,
SPACE      := $(subst ,, )
CORNER_LIST = $(subst $(SPACE),$(COMMA),$(strip $(CORNERS)))
REVIEW     := bandchange bandmisuse enpulse enphase

.PHONY: all install build typ corners review mc settle crossings blocks groups tones layout layout-gds layout-png flow pn
.PHONY: datasheet test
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

# Four benches at once, two runs each
crossings: build
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m ikatank.crossings --parallel 4 $(CORNER_OPTION)

blocks: build
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m ikatank.blocks

# Search of the varactor groups: one finger's large-signal capacitance and
# the candidate followers' well shifts at tt, ss_cold and ff_hot, combined
# into tuning curves. Prints its table and writes build/groups/groups.csv.
groups: install
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m ikatank.groups

# Tuning curves at the five corners, with build/tune/curves.csv for the
# datasheet, and VTUNE held at 0 V, 0.95 V and VDD from t = 0 at ss_cold and
# ff_hot. CORNERS on the command line replaces either set.
.PHONY: tune railtune railband conduction

CORNER_OPTION := $(if $(filter command line,$(origin CORNERS)),--corners "$(CORNERS)")

# Conduction angles of both pairs at the five corners, each corner's run
# folder under build/conduction
conduction: build
	$(SIGNOFF) sim $(CONFIG) conduction --corner $(CORNER_LIST) --samples 0 -j 5 --out build/conduction

tune: build
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m ikatank.runs tune $(CORNER_OPTION)

railtune: build
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m ikatank.runs railtune $(CORNER_OPTION)

railband: build
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m ikatank.runs railband $(CORNER_OPTION)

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

layout-gds: $(CORE_NET)

# Magic leaves its batch run without an error code when the script fails, so
# the GDS is removed first and must be there afterwards.
$(CORE_GDS): layout/osc_core.tcl
	mkdir -p build/layout
	rm -f $(CORE_GDS)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/osc_core.tcl > build/layout/draw.log 2>&1
	@grep "osc_core:" build/layout/draw.log
	@test -s $(CORE_GDS) || { tail -20 build/layout/draw.log; exit 1; }

# Every bench of the whole circuit simulates the merged netlist, in which
# each varactor group is one instance with m=N instead of one a finger.
# Magic's netlist is extracted with the core's own netlist cleared, because
# signoff would otherwise check the old one first. A layout that fails to
# extract, for example one that does not match its schematic, is left without
# a netlist but does not stop this target, so that the planted LVS fault still
# builds and LVS judges it. Every bench of the core then fails on the missing
# netlist.
$(CORE_NET): $(CORE_GDS) circuits/osc_core.sp layout/merge_fingers.py
	rm -f $(CORE_SPICE) $@
	if $(SIGNOFF) extract -D core_netlist= signoff/osc_core.toml osc_core; then \
	    $(PYTHON) layout/merge_fingers.py $(CORE_SPICE) $@; \
	else \
	    echo "layout-gds: osc_core not extracted, no netlist written"; \
	fi

layout: build
	$(SIGNOFF) run signoff/osc_core.toml
	$(SIGNOFF) sim $(CONFIG) calibrate --corner tt --samples 0

layout-png: layout-gds
	$(PYTHON_EXE) layout/png.py $(CORE_GDS) doc/osc_core_layout.png

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

CORNER ?= ss_hot

# The model at one corner with its inputs, and L(1 MHz) against VTUNE for each
# band code whose carrier lies in the lock range
pn: build
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/pn/$(CORNER)
	$(PYTHON) -m ikatank.model build/pn/$(CORNER)/spec/model/$(CORNER)/parameters.json --inputs

# The model at one corner (TONE_CORNER, ff_hot unless given), then 1 MHz tones
# of 10 mV on VTUNE, on VCM_REF and in series with the core's VBN port at the
# tuning point, band code and tail code of its worst phase noise; the FM
# sidebands must agree within 1 dB
TONE_CORNER ?= ff_hot

tones: build
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m ikatank.tones --corner $(TONE_CORNER) --build build/tones/$(TONE_CORNER)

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
