# ------------------------------------------------------------------
# Makefile   set-up, benches at typical, tests and sign-off
# ------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/binquad.toml
CORNER  ?= typ
JOBS    ?= 6
BENCHES := ac noise im3 oob function stability startup op cmstep

.PHONY: setup bench test signoff crossings $(addprefix bench-,$(BENCHES))

# python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# every bench of the chain at one corner, with its figures
bench: setup $(addprefix bench-,$(BENCHES))

$(addprefix bench-,$(BENCHES)): bench-%:
	@echo "== $* at $(CORNER)"
	@signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

# chain benches at the crossing corners, into doc/crossings.rst
crossings: setup
	$(PYTHON) tools/crossings.py -j $(JOBS)
