# Wake regulator build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ldo.toml
CONFIGS := $(CONFIG) signoff/fvf_core.toml

.PHONY: all deps rtl layout gds plot model test unit signoff typical crossings pending clean

all: rtl

include rtl/rtl.mk
include layout/layout.mk
include flow/flow.mk
include model/model.mk

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

unit: deps
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items in signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(none)"

signoff: rtl layout model pending
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

test: deps unit signoff

typical: deps rtl layout model
	$(SIGNOFF) sim $(CONFIG) system --corner tt

# Outside CI: each block's shortest bench at every corner crossing, about 15 minutes on six cores
# CROSSINGS=--resume takes the crossings already run on the same sources from their logs
crossings: deps rtl
	$(PYTHON) crossings/crossings.py $(CROSSINGS)

clean:
	rm -rf build
