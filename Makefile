PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
VARIANT ?= st

.PHONY: all check clean

# Both steps run even when one fails, so that each removes the outputs it could not make again.
all: $(VENV)/installed
	@status=0; \
	$(PY) -m ulvro.netlists $(VARIANT) || status=1; \
	$(PY) -m mantle.build $(VARIANT) || status=1; \
	exit $$status

$(VENV)/installed: requirements.txt
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11) and "MANTLE needs Python 3.11 or newer, not " + sys.version.split()[0])'
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --no-deps -r requirements.txt
	$(PY) -m pip check
	touch $@

check: all
	$(PY) -m pytest -q
	@echo "signoff/pending:"
	@sed '/^#/d;/^$$/d' signoff/pending
	signoff run signoff/ulvro.toml -D variant=$(VARIANT)

clean:
	rm -rf build
