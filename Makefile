CORNER ?= typ
CONFIG := signoff/turmic.toml
PYTHON_EXE ?= python3
BLOCKS := core rld bias
DRAWN := $(BLOCKS) channel
NETLISTS := $(DRAWN:%=build/layout/%.spice)
LEF := build/layout/channel.lef
SIM_BENCHES := bandwidth noise channel
SIM_SAMPLES ?= 8

.PHONY: sim test drawn rules signoff crossings layout pending clean model record

sim: drawn
	for bench in $(SIM_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done
	signoff sim $(CONFIG) cmrr --corner $(CORNER) --samples $(SIM_SAMPLES)
	python3 scripts/plots.py --corner $(CORNER)

test:
	python3 -m pytest -q tests

# every drawn block, the macro that places them, their extracted netlists and the
# macro's abstract
drawn: $(NETLISTS) $(LEF)

build/layout/%.gds: layout/%.py layout/common.py cells/%.spice
	$(PYTHON_EXE) layout/$*.py

build/layout/core.gds: cells/cfoa.spice cells/gain_net.spice

build/layout/channel.gds: layout/channel.py cells/channel.spice $(BLOCKS:%=build/layout/%.gds)
	$(PYTHON_EXE) layout/channel.py

build/layout/%.spice: build/layout/%.gds layout/extracted.py
	$(PYTHON_EXE) layout/extracted.py $*

$(LEF): build/layout/channel.gds layout/abstract.py
	$(PYTHON_EXE) layout/abstract.py $< $@

rules: drawn
	for cell in $(DRAWN); do \
		$(PYTHON_EXE) layout/rules.py build/layout/$$cell.gds --netlist build/layout/$$cell.spice || exit 1; \
	done

signoff: drawn
	signoff run $(CONFIG)

# the model bench at one corner, which compiles the Verilog-A model and runs the
# agreement; the compiled model, the parameters and the corner's header stay in
# build/model/CORNER for the record
MODEL_RUN := build/signoff/turmic.sim.model/spec/model/$(CORNER)

model: drawn
	signoff sim $(CONFIG) model --corner $(CORNER)
	mkdir -p build/model/$(CORNER)
	cp $(MODEL_RUN)/cfoa.osdi $(MODEL_RUN)/params.inc $(MODEL_RUN)/header.spice build/model/$(CORNER)/

# 30 s of the channel model, outside CI, with the nominal kcm and that of the worst
# of 8 CMRR mismatch samples; run make model first at the same corner
record: drawn
	python3 scripts/record.py --corner $(CORNER)

crossings: drawn
	python3 scripts/crossings.py

# draws and checks every block and the macro, and renders the plots of the drawings
layout: drawn
	$(PYTHON_EXE) layout/render.py build/layout/core.gds doc/plots/layout.png
	$(PYTHON_EXE) layout/render.py build/layout/channel.gds doc/plots/macro.png
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done

pending:
	@cat signoff/pending

clean:
	rm -rf build
