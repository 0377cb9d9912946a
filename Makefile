# Wake regulator build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ldo.toml

.PHONY: all rtl test unit signoff typical pending clean

all: rtl

include rtl/rtl.mk

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items in signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(none)"

signoff: rtl pending
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

typical: rtl
	$(SIGNOFF) sim $(CONFIG) system --corner tt

clean:
	rm -rf build
