PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
VARIANT ?= st

.PHONY: all check clean

all: $(VENV)/installed
	$(PY) -m mantle.build $(VARIANT)
	$(PY) netlists/write_ring.py $(VARIANT)

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

check: all
	$(PY) -m pytest -q
	@echo "signoff/pending:"
	@sed '/^#/d;/^$$/d' signoff/pending
	signoff run signoff/ulvro.toml -D variant=$(VARIANT)

clean:
	rm -rf build
