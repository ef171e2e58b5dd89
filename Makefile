CORNER ?= typ
CONFIG := signoff/turmic.toml
PYTHON_EXE ?= python3
SIM_BENCHES := bandwidth noise cmrr channel

.PHONY: sim test rules signoff crossings layout pending clean

sim:
	for bench in $(SIM_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done
	python3 scripts/plots.py --corner $(CORNER)

test:
	python3 -m pytest -q tests

rules:
	python3 layout/rules.py build/layout/core.gds

signoff:
	signoff run $(CONFIG)

crossings:
	python3 scripts/crossings.py

layout:
	$(PYTHON_EXE) layout/core.py
	$(PYTHON_EXE) layout/render.py
	signoff run signoff/core.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
