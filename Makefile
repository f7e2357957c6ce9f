# ------------------------------------------------------------------
# Makefile   set-up, benches at typical, tests and sign-off
# ------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/binquad.toml
CORNER  ?= typ
JOBS    ?= 6
BENCHES := ac noise im3 oob function stability startup op cmstep
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: setup bench test signoff layout extracted layout-png layout-rc crossings $(addprefix bench-,$(BENCHES))

# python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# every bench of the chain at one corner, with its figures
bench: setup extracted $(addprefix bench-,$(BENCHES))

$(addprefix bench-,$(BENCHES)): bench-%:
	@echo "== $* at $(CORNER)"
	@signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0

# drawn OTA, and its picture in the docs
layout:
	$(KLAYOUT) -r layout/ota.py

# Magic's extraction of the OTA, and the copy with its parallel fingers
# merged that the chain's configurations simulate
extracted: layout
	signoff extract signoff/ota.toml ota -D merged=
	$(PYTHON) -m binquad.fingers build/extracted/ota.spice build/extracted/ota_fingers.spice

layout-png: layout
	$(KLAYOUT) -r layout/ota_png.py

# op bench at typ with the OTA's wiring resistance, against capacitance only
layout-rc: extracted
	$(PYTHON) tools/layout_rc.py

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup extracted
	signoff run $(CONFIG)

# chain benches at the crossing corners, into doc/crossings.rst
crossings: setup extracted
	$(PYTHON) tools/crossings.py -j $(JOBS)
