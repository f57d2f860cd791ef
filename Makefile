# iriedge build and check targets

PYTHON ?= python3
CONFIG := signoff/iriedge.toml
CORNER ?= tt

.PHONY: loop test unit mos mos-decks signoff pending line stage pd pd-mismatch cp offset spur ripple ripple-nocomp ripple-tt ripple-supply obuf rtl logic model model-defaults noise-plot clean

# closed loop at the typical corner
loop: build/python.stamp
	signoff sim $(CONFIG) loop --corner $(CORNER)

# everything CI runs
test: unit mos pending signoff mos-decks

unit: build/python.stamp
	$(PYTHON) -m pytest -q tests

# MOS devices of every block, and of every deck that earlier runs left under build
mos: build/python.stamp
	$(PYTHON) benches/moscount.py build

signoff: build/python.stamp
	signoff run -j 6 $(CONFIG)

# MOS devices of the decks that the whole run left under build
mos-decks: build/python.stamp
	$(PYTHON) benches/moscount.py build/signoff

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# combiner and output buffer behind ideal tap edges, at one corner, reference frequency and tap duty
FREF_MHZ ?= 800
TAP_DUTY ?= 50
obuf: build/python.stamp
	CORNER=$(CORNER) $(PYTHON) benches/obuf.py $(FREF_MHZ) $(TAP_DUTY)

# real-number model bench at one corner
model: build/python.stamp
	signoff sim $(CONFIG) model --corner $(CORNER)

# typical model parameters for the logic bench (model/default_params.svh)
model-defaults: build/python.stamp
	CORNER=tt $(PYTHON) benches/model.py --defaults

# estimated phase noise by source at tt (doc/plots/phase_noise.png, committed)
noise-plot: build/python.stamp
	CORNER=tt $(PYTHON) benches/model.py --noise-plot doc/plots/phase_noise.png

# block benches, run one corner at a time
line: build/python.stamp
	signoff sim $(CONFIG) line --corner $(CORNER)

stage: build/python.stamp
	$(PYTHON) benches/stage.py $(CORNER)

pd: build/python.stamp
	$(PYTHON) benches/pd.py $(CORNER)

# detector under mismatch, seeds 1 to 20 (about an hour of CPU a corner)
pd-mismatch: build/python.stamp
	$(PYTHON) benches/pd.py $(CORNER) --seeds

cp: build/python.stamp
	$(PYTHON) benches/cp.py $(CORNER)

offset: build/python.stamp
	signoff sim $(CONFIG) offset --corner $(CORNER)

# spur bench, tt and ss_hot only (20 mismatch seeds, FFT of the combiner)
spur: build/python.stamp
	signoff sim $(CONFIG) spur --corner $(CORNER)

# supply ripple on the locked loop at ss_hot, and the same run without Rcomp
ripple: build/python.stamp
	signoff sim $(CONFIG) ripple --corner ss_hot

ripple-nocomp: build/python.stamp
	CORNER=ss_hot $(PYTHON) benches/ripple.py nocomp

# the ripple bench at tt, and the open-loop supply sensitivity at every corner
ripple-tt: build/python.stamp
	signoff sim $(CONFIG) ripple --corner tt

ripple-supply: build/python.stamp
	$(PYTHON) benches/ripple.py sensitivity

# control logic: Yosys check, then the Icarus benches around the model
rtl: build/python.stamp
	$(PYTHON) benches/logic.py synth

logic: rtl
	signoff sim $(CONFIG) logic

.PHONY: plots wires2x

# datasheet plots on transistors (about 150 CPU-minutes)
# The phase-noise plot joins through its own target wherever this Makefile has one.
NOISE_PLOT := $(if $(shell grep -s '^noise-plot:' $(firstword $(MAKEFILE_LIST))),noise-plot)

plots: build/python.stamp $(NOISE_PLOT)
	$(PYTHON) doc/plots/plots.py

# every row with doubled wire loads, against the last whole 1x run (about 110 CPU-minutes)
# Both runs are kept under build/wires, because every signoff run empties its own folder.
# signoff exits 1 when a row fails, which the doubled loads may cause, and 2 when it can't run.
wires2x: build/python.stamp
	$(PYTHON) benches/wires.py keep build/signoff/iriedge build/wires/1x --wires spice/wires_1x.sp
	signoff run -j 4 $(CONFIG) -D wires=spice/wires_2x.sp --out build/signoff/iriedge-2x \
		|| test $$? -eq 1
	$(PYTHON) benches/wires.py keep build/signoff/iriedge-2x build/wires/2x --wires spice/wires_2x.sp
	$(PYTHON) benches/wires.py table build/wires/1x build/wires/2x doc/wires_table.rst

# Python packages that the benches and tests import
build/python.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

clean:
	rm -rf build
