# zuni-wells build

PYTHON_BASE ?= python3
VENV := .venv
VENV_HDL := .venv-hdl21
PY := $(VENV)/bin/python
PY_HDL := $(VENV_HDL)/bin/python
KLAYOUT_PY ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BUILD := build
CELLS := $(sort $(notdir $(wildcard cells/*)))
STAGE_LOG ?= $(BUILD)/stages.txt

# stage stamps, read by .ci/run for the stage times
stamp = @mkdir -p $(dir $(STAGE_LOG)) && echo "$(1) $(2) $$(date +%s.%N)" >> $(STAGE_LOG)

.PHONY: all test venvs netlists views extract signoff pytest update-views clean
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
	signoff extract -D island_netlist= signoff/zuni.toml $(CELLS)
	$(PY) -m zuni.extracted --build $(BUILD) $(CELLS)
	$(call stamp,extract,end)

signoff: extract
	$(call stamp,signoff-library,start)
	signoff run signoff/zuni.toml
	$(call stamp,signoff-library,end)

pytest: $(VENV)/.done $(VENV_HDL)/.done
	$(call stamp,pytest,start)
	$(PY) -m pytest -q tests
	$(call stamp,pytest,end)

# copy the views just built over the committed ones
update-views: netlists views
	for c in $(CELLS); do \
	  cp $(BUILD)/cdl/$$c.cdl $(BUILD)/mag/$$c.mag $(BUILD)/lef/$$c.lef cells/$$c/; \
	done

clean:
	rm -rf $(BUILD)
