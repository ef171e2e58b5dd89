CORNER ?= typ
CONFIG := signoff/turmic.toml
SIM_BENCHES := bandwidth noise cmrr channel

.PHONY: sim test signoff pending clean

sim:
	for bench in $(SIM_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done
	python3 scripts/plots.py --corner $(CORNER)

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
