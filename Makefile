# ----------------------------------------------------------------------------
# Makefile  simulation and sign-off of lamband
# ----------------------------------------------------------------------------
PYTHON  ?= python3
BENCHES := burst swing linearity model environment supply density sparam_hg gain_step sparam_lg noise_hg
CORNER  ?= tt
JOBS    ?= 8
GROUND  ?= 5,10,15,20,30,40,50,75,100
PACKAGES := numpy scipy scikit-rf matplotlib pytest klayout

.PHONY: deps sim check test gds model rules signoff crossings circles ground records datasheet clean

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

# What CI runs
check: deps test gds model rules signoff

test:
	$(PYTHON) -m pytest -q tests

# Layout of the drawn core, and its picture with PNG=1
gds:
	klayout -b -r layout/lna_core.py $(if $(PNG),-rd png=1)

# Behavioural model, compiled by OpenVAF. The model bench compiles its own
# copy in each run folder.
model: build/lna.osdi

build/lna.osdi: model/lna.va
	mkdir -p build
	openvaf model/lna.va -o $@

# LU.b and wide-metal spacing, measured on the drawn core, then the current
# density of its wires and vias in both modes at every corner. The corner
# table is printed even when signoff sim has already failed a corner.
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
# extracted core
circles: deps gds
	signoff extract signoff/lna_core.toml lna_core
	$(PYTHON) design/input_match.py build/extracted/lna_core.spice

# Environment bench at every corner over the ground inductances in GROUND
# (pH), outside CI
ground: deps gds
	$(PYTHON) benches/environment/ground.py --values $(GROUND)

# Long records on the model: the model bench fits each corner, then
# compression, IIP3 against level, and gain and NF from 6 to 9.5 GHz
records: deps gds model
	signoff sim signoff/lna.toml model -j 5
	$(PYTHON) model/records.py build/signoff/lna.sim.model/spec/model

# Datasheet tables and plots from the last sign-off run and the records
datasheet: deps
	$(PYTHON) doc/datasheet.py build/signoff/lna doc/model_records.csv

clean:
	rm -rf build
