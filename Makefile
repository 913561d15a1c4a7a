# ============================================================================
# Makefile    Build, benches and sign-off of ikatank
# ============================================================================

SIGNOFF ?= signoff
CONFIG  := signoff/ikatank.toml
PYTHON  ?= python3
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: all build typ corners mc settle layout pn datasheet test signoff clean

all: build

include logic/logic.mk

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build: logic-cosim

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

typ: build
	$(SIGNOFF) sim $(CONFIG) calibrate --corner tt

corners: build
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m ikatank.corners --corners "$(CORNERS)"

# ----------------------------------------------------------------------------
# Review runs, outside CI
# ----------------------------------------------------------------------------

mc:
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m ikatank.mismatch

settle: build
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m ikatank.settle

# Parts that are not built yet fail, so that nothing reads as a pass.
layout pn datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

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
