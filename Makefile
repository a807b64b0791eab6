PYTHON ?= python3
CONFIGS := signoff/negpump.toml signoff/pumpcore.toml

.PHONY: all pump unit signoff test crossings clean

all: pump

# regulated output at the typical corner, both loads
pump:
	signoff sim signoff/negpump.toml pump --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit signoff

clean:
	rm -rf build spec
