# zuni-wells build

PYTHON_BASE ?= python3
VENV := .venv
VENV_HDL := .venv-hdl21
PY := $(VENV)/bin/python
PY_HDL := $(VENV_HDL)/bin/python
KLAYOUT_PY ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BUILD := build
CELLS := $(sort $(notdir $(wildcard cells/*)))
CORNERS := tt_027C_0v40 ss_n40C_0v40
TT_LIB := $(BUILD)/lib/zuni_wells__tt_027C_0v40.lib

# Each cell's kit counterpart and the kit cell's function are a row of the table. The reader runs when a recipe
# expands these, and a cell without a row stops make there with the reader's message.
COUNTERPARTS := tech/kit_counterparts.txt
counterpart = $(strip $(shell $(PY) -m zuni.counterparts --table $(COUNTERPARTS) $(1) $(CELLS)) \
  $(if $(filter-out 0,$(.SHELLSTATUS)),$(error $(COUNTERPARTS) gives no kit counterparts for these cells)))
KIT_CELLS = $(call counterpart,kits)
kit_function = $(call counterpart,function $(1))
kit_compared = $(call counterpart,cells $(1))

# fan-out runs as CELL:INPUT:OUTPUT, every output loaded with inv_dtp_1's A, the library's DT input
DT_LOAD := inv_dtp_1:A
FANOUT_RUNS := inv_dtp_1:A:Y inv_scdtp_1:A:Y buf_scdtp_2:A:X nor2_ncbdtp_1:A:Y
STAGE_LOG ?= $(BUILD)/stages.txt

# stage stamps, read by .ci/run for the stage times
stamp = @mkdir -p $(dir $(STAGE_LOG)) && echo "$(1) $(2) $$(date +%s.%N)" >> $(STAGE_LOG)

.PHONY: all test venvs netlists views extract characterise signoff pytest update-views clean
.DELETE_ON_ERROR:

all: signoff

test: signoff pytest

# virtual environments, pinned

venvs: $(VENV)/.done $(VENV_HDL)/.done

$(VENV)/.done: requirements.txt
	$(call stamp,venv,start)
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@
	$(call stamp,venv,end)

# hdl21 pins its own pydantic, so it gets a venv of its own
$(VENV_HDL)/.done: requirements-hdl21.txt
	$(call stamp,venv-hdl21,start)
	$(PYTHON_BASE) -m venv $(VENV_HDL)
	$(PY_HDL) -m pip install --quiet --disable-pip-version-check -r requirements-hdl21.txt
	touch $@
	$(call stamp,venv-hdl21,end)

# netlists, then stick diagrams to .mag, GDS and LEF

netlists: $(VENV_HDL)/.done
	$(call stamp,netlists,start)
	mkdir -p $(BUILD)/cdl
	for c in $(CELLS); do $(PY_HDL) -m zuni.netlist cells/$$c/$$c.py -o $(BUILD)/cdl/$$c.cdl || exit 1; done
	$(call stamp,netlists,end)

views: $(VENV)/.done
	$(call stamp,views,start)
	$(PY) -m zuni.generate --build $(BUILD) --gdstk $(foreach c,$(CELLS),cells/$(c)/$(c).stick)
	$(call stamp,views,end)

# signoff's extraction, plus each island's junction to the substrate

extract: netlists views
	$(call stamp,extract,start)
	$(PY) -m zuni.extracted --build $(BUILD) --signoff signoff/zuni.toml -D island_netlist= $(CELLS) --kit $(KIT_CELLS)
	$(call stamp,extract,end)

# DT fan-out at 85 C, then Liberty, Verilog, FO4 chains, the SC well history and datasheets

characterise: extract
	$(call stamp,characterise,start)
	for run in $(FANOUT_RUNS); do \
	  set -- $$(echo $$run | tr : ' '); \
	  $(PY) -m zuni.fanout --build $(BUILD) $$1 $$2 $$3 --load $(DT_LOAD) || exit 1; \
	done
	$(PY) -m zuni.characterise --build $(BUILD) $(CELLS)
	$(foreach kit,$(KIT_CELLS),$(PY) -m zuni.characterise --build $(BUILD) --kit $(kit) '$(call kit_function,$(kit))' \
	  $(addprefix --kit-grid ,$(call kit_compared,$(kit))) && ) true
	$(PY) -m zuni.liberty --build $(BUILD) $(CELLS) $(foreach run,$(FANOUT_RUNS),--fanout $(firstword $(subst :, ,$(run))))
	$(PY) -m zuni.verilog $(TT_LIB) $(CELLS) -o $(BUILD)/verilog
	$(call stamp,characterise,end)
	$(call stamp,chain,start)
	$(PY) -m zuni.chain --build $(BUILD) $(CELLS) $(foreach kit,$(KIT_CELLS),--kit $(kit) '$(call kit_function,$(kit))')
	$(call stamp,chain,end)
	$(call stamp,datasheets,start)
	$(PY) benches/sc_history.py inv_scdtp_1 A Y --input-edge fall --output-edge rise --build $(BUILD) \
	  --out $(BUILD)/cells/inv_scdtp_1/inv_scdtp_1.history
	$(PY) benches/ncb_history.py nor2_ncbdtp_1 Y --build $(BUILD) --out $(BUILD)/cells/nor2_ncbdtp_1/nor2_ncbdtp_1.history
	$(foreach kit,$(KIT_CELLS),$(PY) -m zuni.datasheet --build $(BUILD) --out $(BUILD)/cells \
	  $(call kit_compared,$(kit)) --kit $(kit) && ) true
	$(call stamp,datasheets,end)

signoff: characterise
	$(call stamp,signoff-library,start)
	signoff run signoff/zuni.toml
	$(call stamp,signoff-library,end)

# A worker per core that this process may use, each with run folders of its own, and each shared fixture on one
# worker (pytest.ini). GNU nproc answers OMP_NUM_THREADS where that is set, so the count comes from the affinity.
CORES = $(shell $(PYTHON_BASE) -c 'import os; print(len(os.sched_getaffinity(0)))')

pytest: $(VENV)/.done $(VENV_HDL)/.done
	$(call stamp,pytest,start)
	$(PY) -m pytest -q -n $(CORES) tests
	$(call stamp,pytest,end)

# copy the views just built over the committed ones
update-views: characterise
	for c in $(CELLS); do \
	  cp $(BUILD)/cdl/$$c.cdl $(BUILD)/mag/$$c.mag $(BUILD)/lef/$$c.lef $(BUILD)/verilog/$$c.v cells/$$c/; \
	  cp $(BUILD)/cells/$$c/$$c.rst $(BUILD)/cells/$$c/$$c_delay.png cells/$$c/; \
	  if [ -f $(BUILD)/cells/$$c/$$c.history ]; then cp $(BUILD)/cells/$$c/$$c.history cells/$$c/; fi; \
	done
	mkdir -p lib
	cp $(foreach c,$(CORNERS),$(BUILD)/lib/zuni_wells__$(c).lib) lib/

clean:
	rm -rf $(BUILD)
