CORNER ?= typ
CONFIG := signoff/turmic.toml
PYTHON_EXE ?= python3
GDS := build/layout/core.gds
NETLIST := build/layout/core.spice
SIM_BENCHES := bandwidth noise channel
SIM_SAMPLES ?= 8

.PHONY: sim test rules signoff crossings layout pending clean model record

sim: $(NETLIST)
	for bench in $(SIM_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done
	signoff sim $(CONFIG) cmrr --corner $(CORNER) --samples $(SIM_SAMPLES)
	python3 scripts/plots.py --corner $(CORNER)

test:
	python3 -m pytest -q tests

$(GDS): layout/core.py layout/common.py cells/core.spice cells/cfoa.spice cells/gain_net.spice
	$(PYTHON_EXE) layout/core.py

$(NETLIST): $(GDS) layout/extracted.py
	$(PYTHON_EXE) layout/extracted.py

rules: $(NETLIST)
	$(PYTHON_EXE) layout/rules.py $(GDS) --netlist $(NETLIST)

signoff: $(NETLIST)
	signoff run $(CONFIG)

# the model bench at one corner, which compiles the Verilog-A model and runs the
# agreement; the compiled model, the parameters and the corner's header stay in
# build/model/CORNER for the record
MODEL_RUN := build/signoff/turmic.sim.model/spec/model/$(CORNER)

model: $(NETLIST)
	signoff sim $(CONFIG) model --corner $(CORNER)
	mkdir -p build/model/$(CORNER)
	cp $(MODEL_RUN)/cfoa.osdi $(MODEL_RUN)/params.inc $(MODEL_RUN)/header.spice build/model/$(CORNER)/

# 30 s of the channel model, outside CI, with the nominal kcm and that of the worst
# of 8 CMRR mismatch samples; run make model first at the same corner
record: $(NETLIST)
	python3 scripts/record.py --corner $(CORNER)

crossings: $(NETLIST)
	python3 scripts/crossings.py

layout:
	$(PYTHON_EXE) layout/core.py
	$(PYTHON_EXE) layout/extracted.py
	$(PYTHON_EXE) layout/render.py
	signoff run signoff/core.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
