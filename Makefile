# iriedge build and check targets

PYTHON ?= python3
CONFIG := signoff/iriedge.toml
CORNER ?= tt

.PHONY: loop test unit signoff pending line stage pd cp offset clean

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

clean:
	rm -rf build
