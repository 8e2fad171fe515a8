PYTHON ?= python3
VENV := .venv
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_CACHE_DIR := $(CURDIR)/build/pip
export OMP_NUM_THREADS := 1

.PHONY: datasheet test clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

datasheet: $(VENV)/installed
	$(VENV)/bin/urchin datasheet $(if $(JOBS),--jobs $(JOBS))

test: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q $(PYTEST_ARGS)

clean:
	rm -rf build
