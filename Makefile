# iriedge build and check targets

PYTHON ?= python3
CONFIG := signoff/iriedge.toml
CORNER ?= tt

.PHONY: loop test unit signoff pending line stage pd cp offset spur rtl logic model model-defaults clean

# closed loop at the typical corner
loop: build/python.stamp
	signoff sim $(CONFIG) loop --corner $(CORNER)

# everything CI runs
test: unit pending signoff

unit: build/python.stamp
	$(PYTHON) -m pytest -q tests

signoff: build/python.stamp
	signoff run -j 4 $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# real-number model bench at one corner
model: build/python.stamp
	signoff sim $(CONFIG) model --corner $(CORNER)

# typical model parameters for the logic bench (model/default_params.svh)
model-defaults: build/python.stamp
	CORNER=tt $(PYTHON) benches/model.py --defaults

# block benches, run one corner at a time
line: build/python.stamp
	signoff sim $(CONFIG) line --corner $(CORNER)

stage: build/python.stamp
	$(PYTHON) benches/stage.py $(CORNER)

pd: build/python.stamp
	$(PYTHON) benches/pd.py $(CORNER)

cp: build/python.stamp
	$(PYTHON) benches/cp.py $(CORNER)

offset: build/python.stamp
	CORNER=$(CORNER) $(PYTHON) benches/offset.py

# spur bench, tt and ss_hot only (20 mismatch seeds, FFT of the combiner)
spur: build/python.stamp
	signoff sim $(CONFIG) spur --corner $(CORNER)

# control logic: Yosys check, then the Icarus benches around the model
rtl: build/python.stamp
	$(PYTHON) benches/logic.py synth

logic: rtl
	signoff sim $(CONFIG) logic

# Python packages that the benches and tests import
build/python.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

clean:
	rm -rf build
