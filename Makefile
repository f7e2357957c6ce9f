# ------------------------------------------------------------------
# Makefile   set-up, benches at typical, tests and sign-off
# ------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/binquad.toml
CORNER  ?= typ
JOBS    ?= 6
SAMPLES ?= 30
SWEEP_JOBS ?= 2
BENCHES := ac noise im3 oob function stability startup op cmstep
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: setup bench test signoff layout extracted layout-png layout-rc crossings mismatch sweeps plots \
	plot-response plot-im3 plot-noise plot-startup $(addprefix bench-,$(BENCHES))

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

# fixed-seed mismatch samples at typ, into doc/mismatch.rst
mismatch: setup extracted
	$(PYTHON) tools/mismatch.py --samples $(SAMPLES) -j $(JOBS)

# model blocker and intercept sweeps at three corners, into doc/sweeps.rst
# and three plots
sweeps: setup extracted
	$(PYTHON) tools/sweeps.py -j $(SWEEP_JOBS)

# ==================================================================
# Datasheet plots
# ==================================================================

PLOTS   := build/plots
# the commit is read once, before any plot is rewritten; the plots themselves
# do not make the tree dirty
RUN     := commit $(shell git rev-parse --short=7 HEAD)$(shell git diff --quiet HEAD -- . ':!doc/*.png' || echo -dirty), make plots
ONE     := --samples 0 -j 2
# output level of each tone from -12 to +3 dB of full scale (0.3 Vp)
LEVELS  := 0.0754,0.1065,0.1502,0.2121,0.3,0.4238

plots: plot-response plot-im3 plot-noise plot-startup

plot-response: setup extracted
	signoff sim $(CONFIG) ac --corner typ,slow_cold,fast_hot $(ONE) --out $(PLOTS)/ac
	$(PYTHON) tools/plot_response.py doc/response.png "Response at three corners, $(RUN)" \
	    typ=$(PLOTS)/ac/spec/ac/typ slow_cold=$(PLOTS)/ac/spec/ac/slow_cold fast_hot=$(PLOTS)/ac/spec/ac/fast_hot

# the sign-off im3 bench also reads the wide record, so the narrow sweep runs
# the crossings configuration's narrow bench
plot-im3: setup extracted
	signoff sim crossings/binquad.toml im3_narrow --corner typ $(ONE) \
	    --at narrow_only=1 --at tone_vp=$(LEVELS) --out $(PLOTS)/im3
	$(PYTHON) tools/plot_im3.py $(PLOTS)/im3/spec/im3_narrow doc/im3_level.png "Narrow IM3 at typ, $(RUN)"

plot-noise: setup extracted
	signoff sim $(CONFIG) noise --corner typ $(ONE) --at spectrum=1 --out $(PLOTS)/noise
	$(PYTHON) tools/plot_noise.py $(PLOTS)/noise/spec/noise/typ_spectrum_1.0 doc/noise.png "Input noise at typ, $(RUN)"

plot-startup: setup extracted
	signoff sim $(CONFIG) startup --corner typ $(ONE) --at ramp_us=100 --at incm=0 --out $(PLOTS)/startup
	$(PYTHON) tools/plot_startup.py $(PLOTS)/startup/spec/startup/typ_incm_0.0_ramp_us_100.0 doc/startup.png \
	    "Start-up, 100 us ramp, source common mode 0, typ, $(RUN)"
