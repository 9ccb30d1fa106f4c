# tisym library build
CELLS    := pufdly_buf_wn
TEMPLATE := hd272
BUILD    := build
JOBS     ?= 2
PYTHON   ?= $(CURDIR)/.venv/bin/python
TISYM    := $(PYTHON) -m tisym.cli
SIGNOFF  ?= signoff
SOURCES  := $(wildcard tisym/*.py tisym/emit/*.py tisym/emit/*.tcl)
CHAR_SOURCES := $(wildcard tisym/char/*.py) tech/char/sky130.toml
CORNERS  := tt,ss
LIBS     := tisym__tt_025C_1v80 tisym__ss_100C_1v60
export PATH := $(dir $(PYTHON)):$(PATH)
DRAWN    := signoff run signoff/tisym.toml --only drc,abutment,lvs,pex,lef,original
export OMP_NUM_THREADS := 1

TEMPLATES := $(filter-out %_kit,$(basename $(notdir $(wildcard tech/*.toml))))
ifeq ($(filter $(TEMPLATE),$(TEMPLATES)),)
$(error $(if $(wildcard tech/$(TEMPLATE).toml),tech/$(TEMPLATE).toml holds kit edges and is no rule table,tech/$(TEMPLATE).toml does not exist); TEMPLATE names a rule table in tech/ ($(TEMPLATES)))
endif

TIMED = @start=$$(date +%s); $(1); status=$$?; \
	echo "time: $(2) $$(( $$(date +%s) - start )) s"; exit $$status

.SECONDARY:

.PHONY: all setup library cells char models views pictures test signoff check pending benchmark kit-edges kit-compare clean

all: library

setup:
	python3 -m venv .venv
	PIP_CACHE_DIR=$(CURDIR)/$(BUILD)/pip-cache .venv/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]'

library: cells char

cells: $(foreach c,$(CELLS),$(BUILD)/gds/$(c).gds)

char: $(foreach l,$(LIBS),$(BUILD)/lib/$(l).lib) $(foreach c,$(CELLS),$(BUILD)/verilog/$(c).v)

# the recipe only names a missing file, which make would otherwise report as a missing rule
tech/$(TEMPLATE)_kit.toml:
	@test -f $@ || { echo "make: $@ does not exist; make kit-edges writes tech/hd272_kit.toml from the kit's GDS" >&2; exit 1; }

$(BUILD)/%/place.json: cells/%.cdl tech/$(TEMPLATE).toml tech/$(TEMPLATE)_kit.toml $(SOURCES)
	$(call TIMED,$(TISYM) place $< --template $(TEMPLATE) --solver ortools --build $(BUILD),place $*)

$(BUILD)/%/route.json: cells/%.cdl $(BUILD)/%/place.json $(SOURCES)
	$(call TIMED,$(TISYM) route $< --solver z3 --build $(BUILD),route $*)

$(BUILD)/gds/%.gds: cells/%.cdl $(BUILD)/%/route.json $(SOURCES)
	$(call TIMED,$(TISYM) emit $< --views build --build $(BUILD),emit $*)

# char reads the netlist that sign-off extracts, so that both simulate the same one
$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds
	$(SIGNOFF) extract signoff/tisym.toml $* --out $(BUILD)/signoff/extract.$* --to $(BUILD)/extracted

$(BUILD)/char/%/done: cells/%.cdl $(BUILD)/extracted/%.spice $(CHAR_SOURCES)
	$(call TIMED,$(TISYM) char $< --corners $(CORNERS) --build $(BUILD) && mkdir -p $(@D) && touch $@,char $*)

$(foreach l,$(LIBS),$(BUILD)/lib/$(l).lib) &: $(foreach c,$(CELLS),$(BUILD)/char/$(c)/done)
	$(TISYM) liberty --corners $(CORNERS) --build $(BUILD) $(CELLS)

$(BUILD)/verilog/%.v: cells/%.v $(BUILD)/lib/tisym__tt_025C_1v80.lib tools/specify.py
	$(PYTHON) tools/specify.py --liberty $(BUILD)/lib/tisym__tt_025C_1v80.lib --out $@ $<

# copy the built Liberty and Verilog over the committed ones
models: char
	cp $(foreach l,$(LIBS),$(BUILD)/lib/$(l).lib) lib/
	cp $(foreach c,$(CELLS),$(BUILD)/verilog/$(c).v) verilog/

# the kit cell is extracted and characterised as ours are, in a build folder of its own; its
# Liberty is committed in doc/kit, from which the document is written
kit-compare:
	$(call TIMED,$(SIGNOFF) extract signoff/tisym.toml sky130_fd_sc_hd__buf_1 --out $(BUILD)/kit/signoff \
		--to $(BUILD)/kit/extracted \
	&& $(PYTHON) tools/kit_compare.py char --build $(BUILD)/kit --corners $(CORNERS) sky130_fd_sc_hd__buf_1 \
	&& $(PYTHON) tools/kit_compare.py liberty --build $(BUILD)/kit --out doc/kit --corners $(CORNERS) \
		sky130_fd_sc_hd__buf_1 \
	&& $(PYTHON) tools/kit_compare.py write --out doc/kit_compare.rst --kit-liberty doc/kit \
		--pair pufdly_buf_wn:sky130_fd_sc_hd__buf_1 \
		--corner tt=lib/tisym__tt_025C_1v80.lib --corner ss=lib/tisym__ss_100C_1v60.lib,kit-compare)

# copy the built views over the committed ones once their drawn checks pass
views: cells
	$(DRAWN)
	cp $(foreach c,$(CELLS),$(BUILD)/mag/$(c).mag) mag/
	cp $(foreach c,$(CELLS),$(BUILD)/lef/$(c).lef) lef/

pictures: cells
	$(DRAWN)
	$(PYTHON) tools/pictures.py --out doc/cells $(foreach c,$(CELLS),$(BUILD)/gds/$(c).gds)

kit-edges:
	$(PYTHON) tech/read_kit_edges.py

test:
	$(call TIMED,$(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile tests,pytest)

signoff: cells char
	$(call TIMED,signoff run signoff/tisym.toml,signoff)

pending:
	@echo "pending (signoff/pending):"
	@cat signoff/pending

check:
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	if [ $$status -eq 0 ]; then $(MAKE) --no-print-directory -j$(JOBS) cells || status=1; fi; \
	if [ $$status -eq 0 ]; then start=$$(date +%s); $(MAKE) --no-print-directory -j$(JOBS) char || status=1; \
		echo "time: char, all cells $$(( $$(date +%s) - start )) s (line 900 s)"; fi; \
	if [ $$status -eq 0 ]; then $(MAKE) --no-print-directory signoff || status=1; fi; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

benchmark:
	$(PYTHON) tools/benchmark.py --out doc/benchmark.rst cells/pufdly_buf_wn.cdl tests/cases/tsnand2_fold.cdl tests/cases/tsinv_1.cdl

clean:
	rm -rf $(BUILD)
