# ----------------------------------------------------------------------------
# Makefile  simulation and sign-off of lamband
# ----------------------------------------------------------------------------
PYTHON  ?= python3
BENCHES := sparam_hg sparam_lg noise_hg gain_step burst swing supply linearity
CORNER  ?= tt
PACKAGES := numpy scipy scikit-rf matplotlib pytest

.PHONY: deps sim check test signoff circles clean

# Python packages of the measurement code
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

# Benches at one corner, then the results table
sim: deps
	@for bench in $(BENCHES); do \
	  signoff sim signoff/lna.toml $$bench --corner $(CORNER) || exit 1; \
	done
	@head -n 2 build/signoff/lna.sim.$(firstword $(BENCHES))/spec/table.md
	@for bench in $(BENCHES); do \
	  tail -n +3 build/signoff/lna.sim.$$bench/spec/table.md; \
	done

# What CI runs
check: deps test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# Lb and Le from the noise and available-gain circles
circles: deps
	$(PYTHON) design/input_match.py

clean:
	rm -rf build
