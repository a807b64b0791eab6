PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := signoff/negpump.toml signoff/pumpcore.toml

.PHONY: all pump unit layout snapshot signoff test clean

all: pump

# regulated output at the typical corner, both loads
pump:
	signoff sim signoff/negpump.toml pump --corner tt

unit:
	$(PYTHON) -m pytest -q tests

layout:
	$(KLAYOUT_PYTHON) layout/pumpcore.py

# picture of the drawn core for the documents
snapshot: layout
	$(KLAYOUT_PYTHON) layout/snapshot.py

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit layout signoff

clean:
	rm -rf build spec
