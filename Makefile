# ----------------------------------------------------------------------------
# Makefile  simulation and sign-off of lamband
# ----------------------------------------------------------------------------
PYTHON  ?= python3
BENCHES := sparam_hg sparam_lg noise_hg gain_step burst swing supply linearity
CORNER  ?= tt
PACKAGES := numpy scipy scikit-rf matplotlib pytest klayout

.PHONY: deps sim check test gds rules signoff crossings circles clean

# Python packages of the measurement code
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

# Benches at one corner, then the results table
sim: deps gds
	@for bench in $(BENCHES); do \
	  signoff sim signoff/lna.toml $$bench --corner $(CORNER) || exit 1; \
	done
	@head -n 2 build/signoff/lna.sim.$(firstword $(BENCHES))/spec/table.md
	@for bench in $(BENCHES); do \
	  tail -n +3 build/signoff/lna.sim.$$bench/spec/table.md; \
	done

# What CI runs
check: deps test gds rules signoff

test:
	$(PYTHON) -m pytest -q tests

# Layout of the drawn core, and its picture with PNG=1
gds:
	klayout -b -r layout/lna_core.py $(if $(PNG),-rd png=1)

# LU.b and wide-metal spacing, measured on the drawn core
rules: gds
	$(PYTHON) -m lamband.rules build/gds/lna_core.gds lna_core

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

clean:
	rm -rf build
