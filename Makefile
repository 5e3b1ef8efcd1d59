# Broadband transmit PA in SKY130

SIGNOFF ?= signoff
CONFIG := signoff/pa.toml
PYTHON ?= python3

.PHONY: all sim test unit signoff signoff-out signoff-det synth match calibrate check-generated bench crossings layout picture datasheet logic flow model clean

all: synth match check-generated

# whole circuit at typical
sim:
	$(SIGNOFF) sim $(CONFIG) top --corner tt --samples 0

test: unit synth match check-generated layout signoff signoff-out signoff-det

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# drawn output stage alone
signoff-out: layout
	$(SIGNOFF) run signoff/pa_out.toml

# drawn detector core alone
signoff-det: layout
	$(SIGNOFF) run signoff/pa_det.toml

# generated sources
synth:
	sh synth/synth.sh

# drawn cells, from the kit's Magic generators
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -f build/gds/pa_out.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pa_out.tcl < /dev/null
	test -s build/gds/pa_out.gds
	rm -f build/gds/pa_det_core.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pa_det_core.tcl < /dev/null
	test -s build/gds/pa_det_core.gds

# pictures of the drawn cells for the docs
PYTHON_EXE ?= python3
picture: layout
	$(PYTHON_EXE) layout/plot.py build/gds/pa_out.gds doc/layout_pa_out.png
	$(PYTHON_EXE) layout/plot.py build/gds/pa_det_core.gds doc/layout_pa_det_core.png 1400 340

# datasheet runs at the three corners, then its curves: make -j7 datasheet
DATASHEET_BENCHES := ac p1db detector model top wakeup pdown window bias edges entry rugged stability
DATASHEET_RUNS := $(foreach bench,$(DATASHEET_BENCHES),$(foreach corner,tt slow fast,build/ds/$(bench)-$(corner)))

datasheet: $(DATASHEET_RUNS)
	$(PYTHON) -m pa.datasheet --runs build/ds --out doc

# Exit 1 is a row missed at a corner that does not judge it (active power at fast). The curves
# step fails on any run that wrote no figures.
$(DATASHEET_RUNS): build/ds/%: FORCE | layout
	mkdir -p build/ds
	$(SIGNOFF) sim $(CONFIG) $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) --samples 0 --out $@ > $@.log || test $$? -eq 1

FORCE:

match:
	$(PYTHON) -m pa.match --tau-ps 17.66 --r-opt 30.76 --write benches/match.inc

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
CROSSINGS := slow_hot,fast_cold_low,slow_passives_low,fast_passives_high
crossings: layout
	-$(SIGNOFF) sim signoff/crossings.toml ref det cmp window edges bias mux wakeup ac p1db stability detector top entry ramps \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings/corners
	-$(SIGNOFF) sim signoff/crossings.toml p1db_band --corner slow_hot,typical_hot_low,fast_hot_low,fast_hot_low_passives_high \
	  --samples 0 --out build/crossings/p1db_band
	-$(SIGNOFF) sim signoff/crossings.toml p1db_ranges --corner tt,slow,fast --samples 0 --out build/crossings/p1db_ranges
	-$(SIGNOFF) sim signoff/crossings.toml ac --corner typical_passives_high,typical_passives_low --out build/crossings/mim
	-$(SIGNOFF) sim $(CONFIG) ac stability --corner tt --at l_vss_pa=1e-9 --out build/crossings/vss_pa_1nh
	-$(SIGNOFF) sim $(CONFIG) ac --corner tt --at board_q=8 --out build/crossings/coils_q8
	-$(SIGNOFF) sim $(CONFIG) loadpull --corner slow --out build/crossings/loadpull_slow

# model bench at one corner, then the model's P1dB across the band: make model CORNER=slow
model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)
	$(PYTHON) -m pa.model build/model/$(CORNER)/spec/model/$(CORNER)/model.json

# pa_ctrl in Icarus: RTL and netlist against the reference, and the reset test
logic:
	sh tests/logic/run.sh

# pa_ctrl through the stock OpenROAD flow on sky130hd
flow:
	sh flow/run.sh

clean:
	rm -rf build
