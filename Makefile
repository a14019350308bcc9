# zuni-wells build: views from source, the project's extracted netlists, sign-off, tests

PYTHON_BASE ?= python3
VENV := .venv
VENV_HDL := .venv-hdl21
PY := $(VENV)/bin/python
PY_HDL := $(VENV_HDL)/bin/python
KLAYOUT_PY ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BUILD := build
CELLS := $(sort $(notdir $(wildcard cells/*)))
JOBS ?= $(shell nproc)

.PHONY: all test venvs netlists views extract signoff pytest update-views clean
.DELETE_ON_ERROR:

all: signoff

test: signoff pytest

# virtual environments, pinned

venvs: $(VENV)/.done $(VENV_HDL)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# hdl21 pins its own pydantic, so it gets a venv of its own
$(VENV_HDL)/.done: requirements-hdl21.txt
	$(PYTHON_BASE) -m venv $(VENV_HDL)
	$(PY_HDL) -m pip install --quiet --disable-pip-version-check -r requirements-hdl21.txt
	touch $@

# netlists, then stick diagrams to .mag, GDS and LEF

netlists: $(VENV_HDL)/.done
	mkdir -p $(BUILD)/cdl
	for c in $(CELLS); do $(PY_HDL) -m zuni.netlist cells/$$c/$$c.py -o $(BUILD)/cdl/$$c.cdl || exit 1; done

views: $(VENV)/.done
	$(PY) -m zuni.generate --build $(BUILD) --gdstk $(foreach c,$(CELLS),cells/$(c)/$(c).stick)

# signoff's extraction, plus each island's junction to the substrate

extract: netlists views
	signoff extract signoff/zuni.toml $(CELLS)
	$(PY) -m zuni.extracted --build $(BUILD) $(CELLS)

signoff: extract
	signoff run signoff/zuni.toml

pytest: $(VENV)/.done $(VENV_HDL)/.done
	$(PY) -m pytest -q tests

# copy the views just built over the committed ones
update-views: netlists views
	for c in $(CELLS); do \
	  cp $(BUILD)/cdl/$$c.cdl $(BUILD)/mag/$$c.mag $(BUILD)/lef/$$c.lef cells/$$c/; \
	done

clean:
	rm -rf $(BUILD)
