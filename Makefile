# ----------------------------------------------------------------------------
# Makefile  simulation and sign-off of lamband
# ----------------------------------------------------------------------------
PYTHON  ?= python3
BENCHES := burst burst_modes swing linearity model model_full model_close environment supply density sparam_hg gain_step sparam_lg sparam_mg noise_hg
CORNER  ?= tt
JOBS    ?= 8
GROUND  ?= 5,10,15,20,30,40,50,75,100
PACKAGES := numpy scipy scikit-rf matplotlib pytest klayout

.PHONY: deps sim check test gds model geometry rules signoff crossings circles ground revision records \
        linearity-check datasheet clean

# Python packages of the measurement code
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

# Every bench at one corner in one call, then the results table. The table
# is printed even when a bench has failed.
sim: deps gds
	@status=0; \
	signoff sim signoff/lna.toml $(BENCHES) --corner $(CORNER) -j $(JOBS) --out build/signoff/lna.sim || status=1; \
	cat build/signoff/lna.sim/spec/table.md || status=1; \
	exit $$status

# What CI runs. The kit rules are measured on the drawn core; current
# density is the sign-off's own row, so its corner table stays in make rules.
check: deps test gds model geometry signoff

test:
	$(PYTHON) -m pytest -q tests

# Layout of the drawn core, and its picture with PNG=1. The kit's PCell
# library writes its preprocessed modules under fixed names in the temporary
# folder and deletes them, so each checkout draws with a folder of its own.
gds:
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp klayout -b -r layout/lna_core.py $(if $(PNG),-rd png=1)

# Behavioural model, compiled by OpenVAF. The model bench compiles its own
# copy in each run folder.
model: build/lna.osdi

build/lna.osdi: model/lna.va
	mkdir -p build
	openvaf model/lna.va -o $@

# LU.b and wide-metal spacing, measured on the drawn core, then the current
# density of its wires and vias in every gain mode at every corner. The corner
# table is printed even when signoff sim has already failed a corner.
geometry: gds
	$(PYTHON) -m lamband.rules build/gds/lna_core.gds lna_core

rules: gds
	$(PYTHON) -m lamband.rules build/gds/lna_core.gds lna_core
	@status=0; \
	signoff sim signoff/lna.toml density -j 3 --out build/signoff/rules || status=1; \
	$(PYTHON) -m lamband.rules density build/signoff/rules || status=1; \
	exit $$status

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# Shortest benches at the crossing corners, outside CI
crossings: deps gds
	signoff run crossings/crossings.toml -j 2

# Input shunt, Lb and Le from the noise and available-gain circles of the
# extracted core. The candidates replace the lumped match of the top level,
# so the study stops since the RF path is drawn into the core.
circles: deps gds
	signoff extract signoff/lna_core.toml lna_core
	$(PYTHON) design/input_match.py build/extracted/lna_core.spice

# Environment bench at every corner over the ground inductances in GROUND
# (pH), outside CI
ground: deps gds
	$(PYTHON) benches/environment/ground.py --values $(GROUND)

# ============================================================================
# Records of a committed revision, outside CI
# ============================================================================
# REV is exported with git archive into build/revision/<hash>, and each run
# is made there, so that a record names a commit and no local change.
REV     ?= HEAD
CORNERS ?= tt,ss_cold,ss_hot,ff_cold,ff_hot
COMMIT   = $(shell git rev-parse --verify --quiet '$(REV)^{commit}')
EXPORT   = build/revision/$(shell git rev-parse --short=12 '$(COMMIT)')
MODEL_RUN = build/signoff/model

revision:
	@test -n "$(COMMIT)" || { echo "REV=$(REV) names no commit" >&2; exit 1; }
	@test -d $(EXPORT) || { rm -rf $(EXPORT).part && mkdir -p $(EXPORT).part && \
	  git archive -o $(EXPORT).tar $(COMMIT) && tar -xf $(EXPORT).tar -C $(EXPORT).part && \
	  rm $(EXPORT).tar && mv $(EXPORT).part $(EXPORT); }
	$(MAKE) --no-print-directory -C $(EXPORT) gds
	@echo "revision: $(COMMIT) in $(EXPORT)"

# The model bench fits each corner, then compression, IIP3 against level and
# tone spacing, and gain and NF from 6 to 9.5 GHz
records: deps revision
	@cd $(EXPORT) && status=0; \
	signoff sim signoff/lna.toml model_full -j $(JOBS) --out $(MODEL_RUN) || status=1; \
	$(PYTHON) model/records.py $(MODEL_RUN) --commit $(COMMIT) -j $(JOBS) \
	  --out $(CURDIR)/doc/model_records.csv --plots $(CURDIR)/doc || status=1; \
	exit $$status

# Transistor two-tones 10 MHz apart in both modes at CORNERS, against the
# model cards of the same revision; the model bench runs when a card is missing
linearity-check: deps revision
	@cd $(EXPORT) && status=0 && missing= ; \
	$(PYTHON) benches/linearity_check/check.py decks || exit 1; \
	signoff sim benches/linearity_check/linearity_check.toml linearity linearity_lg --corner $(CORNERS) \
	  -j $(JOBS) --samples 0 --out build/signoff/linearity_check || status=1; \
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  test -f $(MODEL_RUN)/spec/model_full/$$corner/lna_model.spice || missing=1; \
	done; \
	if [ -n "$$missing" ]; then signoff sim signoff/lna.toml model_full -j $(JOBS) --out $(MODEL_RUN) || status=1; fi; \
	$(PYTHON) benches/linearity_check/check.py record build/signoff/linearity_check $(MODEL_RUN) \
	  --commit $(COMMIT) -j $(JOBS) --out $(CURDIR)/doc/linearity_check.csv || status=1; \
	exit $$status

# Datasheet tables and plots from the sign-off runs of the revision and its
# committed records; a run is made when the export has none. The generator
# and its measurement code are this checkout's; the runs, records and GDS are
# the revision's.
datasheet: deps revision
	@cd $(EXPORT) && for config in lna lna_core; do \
	  test -f build/signoff/$$config/report.json || \
	    signoff run signoff/$$config.toml -j $(JOBS) --out build/signoff/$$config; \
	done; \
	$(PYTHON) $(CURDIR)/doc/datasheet.py --export . --commit $(COMMIT) --out $(CURDIR)/doc

clean:
	rm -rf build
