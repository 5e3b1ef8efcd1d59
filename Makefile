# Broadband transmit PA in SKY130

SIGNOFF ?= signoff
CONFIG := signoff/pa.toml
PYTHON ?= python3

.PHONY: all sim test unit signoff synth match calibrate check-generated bench crossings clean

all: synth match check-generated

# whole circuit at typical
sim:
	$(SIGNOFF) sim $(CONFIG) top --corner tt --samples 0

test: unit synth match check-generated signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# generated sources
synth:
	sh synth/synth.sh

match:
	$(PYTHON) -m pa.match --tau-ps 17.66 --r-opt 32.26 --write benches/match.inc

calibrate:
	$(PYTHON) -m pa.detector --calibrate

# committed generated files must be what their generators give
check-generated:
	git diff --exit-code -- spice/pa_ctrl.spice benches/match.inc

# one bench at one corner: make bench BENCH=p1db CORNER=slow
BENCH ?= top
CORNER ?= tt
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# runs outside CI whose results are recorded in doc/crossings.rst
crossings:
	$(SIGNOFF) sim $(CONFIG) ac stability --corner tt --at l_vss_pa=1e-9 --out build/crossings/vss_pa_1nh
	$(SIGNOFF) sim $(CONFIG) ac --corner tt --at board_q=8 --out build/crossings/coils_q8
	$(SIGNOFF) sim $(CONFIG) detector --corner slow,fast --samples 0 --out build/crossings/detector
	$(SIGNOFF) sim $(CONFIG) loadpull --corner slow --out build/crossings/loadpull_slow

clean:
	rm -rf build
