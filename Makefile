# iriedge build and check targets

PYTHON ?= python3
CONFIG := signoff/iriedge.toml
CORNER ?= tt

.PHONY: loop test unit signoff pending line stage pd cp offset rtl logic model model-defaults clean

# closed loop at the typical corner
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# everything CI runs
test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run -j 4 $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# real-number model bench at one corner
model:
	signoff sim $(CONFIG) model --corner $(CORNER)

# typical model parameters for the logic bench (model/default_params.svh)
model-defaults:
	CORNER=tt $(PYTHON) benches/model.py --defaults

# block benches, run one corner at a time
line:
	signoff sim $(CONFIG) line --corner $(CORNER)

stage:
	$(PYTHON) benches/stage.py $(CORNER)

pd:
	$(PYTHON) benches/pd.py $(CORNER)

cp:
	$(PYTHON) benches/cp.py $(CORNER)

offset:
	signoff sim $(CONFIG) offset --corner $(CORNER)

# control logic: Yosys check, then the Icarus benches around the model
rtl:
	$(PYTHON) benches/logic.py synth

logic: rtl
	signoff sim $(CONFIG) logic

clean:
	rm -rf build
