PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := signoff/negpump.toml signoff/pumpcore.toml

# shell text of the short commit, marked when the tree differs from it
COMMIT = $$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain)" || echo ' + uncommitted changes')

.PHONY: all pump pump-mismatch unit layout snapshot signoff test mixed-case tied-high ramps crossings datasheet load-steps efficiency-sweep noise core-without-overlap clean

all: pump

# regulated output at the typical corner, both loads, without the mismatch samples
pump: layout
	signoff sim signoff/negpump.toml pump --corner tt --samples 0

# the same with the ten mismatch samples of each load
pump-mismatch: layout
	signoff sim signoff/negpump.toml pump --corner tt

unit:
	$(PYTHON) -m pytest -q tests

layout:
	$(KLAYOUT_PYTHON) layout/pumpcore.py

# picture of the drawn core for the documents
snapshot: layout
	$(KLAYOUT_PYTHON) layout/snapshot.py

# the commit is kept for the datasheet and read before the run, because the tree can change during it
signoff: layout
	@mkdir -p build; \
	echo "$(COMMIT)" \
		> build/signoff.commit; \
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the core bench from a copy of the tree whose path has capital letters and a space, because ngspice folds most
# control lines to lower case and the shell splits an unquoted path, and a bench that names a script through the
# checkout's path fails there
MIXED_CASE_DIR := build/Mixed Case/Disrev

mixed-case:
	@rm -rf "build/Mixed Case"; mkdir -p "$(MIXED_CASE_DIR)"; \
	git ls-files -z | xargs -0 tar -cf - | tar -xf - -C "$(MIXED_CASE_DIR)"; \
	cd "$(MIXED_CASE_DIR)" && $(KLAYOUT_PYTHON) layout/pumpcore.py && \
	{ signoff sim signoff/negpump.toml core --corner tt --out build/core > build.log 2>&1; status=$$?; }; \
	cat build.log; grep -q '^core tt: .*q_phase_pc=' build.log || { echo "mixed-case: the core bench gave no figures"; exit 1; }; \
	exit $$status

test: unit layout mixed-case signoff

# every bench once at the crossing corners, kept out of make test and CI
CROSSINGS := ss_hot,ff_cold,ff_hot_lowv,ss_cold_highv,ff_highpass_cold,ff_highpass_hot,ss_lowpass_cold,ss_lowpass_hot
CROSSING_BENCHES := clkgen comparator core burst pump startup disable
CROSSING_JOBS ?= 8
comma := ,
space := $(subst ,, )

# signoff sim exits 1 for a missed row as well as for a failed run, so the table script decides, and it fails only
# where a bench gave no value
# the commit is read before the run, because the tree can change during it
crossings: layout
	@commit="$(COMMIT)"; \
	rm -rf build/crossings build/crossings.log; \
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		--out build/crossings -j $(CROSSING_JOBS) 2>&1 | tee build/crossings.log; \
	$(PYTHON) scripts/crossing_table.py --config crossings/crossings.toml --run build/crossings \
		--log build/crossings.log --corners $(CROSSINGS) --benches $(subst $(space),$(comma),$(CROSSING_BENCHES)) \
		--commit "$$commit" --out doc/crossings.rst

# power-up with enable tied to the supply through 10 kOhm, outside the supported sequence, and power-ups with the
# supply ramped over 1 us and 100 us at the typical corner; all kept out of make test and CI
tied-high: layout
	signoff sim signoff/negpump.toml startup --corner tt,ss_cold,ff_hot --at tied=1 --out build/tied-high -j 3

ramps: layout
	signoff sim signoff/negpump.toml startup --corner tt --at tramp=1u --out build/ramp-1us -j 1 & \
	signoff sim signoff/negpump.toml startup --corner tt --at tramp=100u --out build/ramp-100us -j 1; \
	status=$$?; wait $$! || status=1; exit $$status

# table and plots from the last make signoff and make crossings, which it does not run
datasheet:
	$(PYTHON) scripts/datasheet.py

# long runs of the real-number model at the fitted corners, kept out of make test and CI
# the commit is read before the fit, because the tree can change during it
MODEL_PARAMETERS := $(foreach corner,tt ss_cold ff_hot,build/model/spec/model/$(corner)/parameters.json)
MODEL_JOBS ?= 3
SIGNOFF_RUN ?= build/signoff/negpump

load-steps efficiency-sweep:
	@commit="$(COMMIT)"; \
	signoff sim signoff/negpump.toml model --corner tt,ss_cold,ff_hot --out build/model -j 3 && \
	$(PYTHON) scripts/model_sweeps.py $@ $(MODEL_PARAMETERS) --target "make $@" --commit "$$commit" \
		-j $(MODEL_JOBS) $(if $(filter efficiency-sweep,$@),--signoff $(SIGNOFF_RUN))

# .noise estimate of the divider at the comparator input, kept out of make test and CI
noise:
	signoff sim crossings/crossings.toml noise --corner tt,ss_cold,ff_hot --out build/noise -j 3

# core bench at three corners on the extracted core as it is and without the capacitor between fly and drv of each
# side, Magic's metal4 over metal3 across the flying plates that the MiM model already counts; kept out of CI
OVERLAP := build/core-without-overlap
OVERLAP_JOBS ?= 3

core-without-overlap: layout
	@rm -rf $(OVERLAP); mkdir -p $(OVERLAP); \
	signoff extract signoff/negpump.toml pumpcore --out $(OVERLAP)/extract --to $(OVERLAP)/extract && \
	cp $(OVERLAP)/extract/pumpcore.spice $(OVERLAP)/pumpcore.extracted.spice && \
	$(PYTHON) scripts/without_overlap.py $(OVERLAP)/pumpcore.extracted.spice $(OVERLAP)/pumpcore.stripped.spice && \
	for netlist in extracted stripped; do \
		signoff sim overlap/core.toml core --corner tt,ss_cold,ff_hot -D netlist=$$netlist \
			--out $(OVERLAP)/$$netlist -j $(OVERLAP_JOBS) || exit 1; \
	done

clean:
	rm -rf build spec
