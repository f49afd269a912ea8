PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
VARIANTS ?= st stb
RING_NETS := o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13

.PHONY: all check clean mag placement

# Both steps run even when one fails, so that each removes the outputs it could not make again.
all: $(VENV)/installed
	@status=0; \
	PYTHONPATH=. $(PY) cells/mosfet_range_test.py || status=1; \
	for variant in $(VARIANTS); do \
		$(PY) -m ulvro.netlists $$variant || status=1; \
		$(PY) -m mantle.build $$variant || status=1; \
	done; \
	exit $$status

$(VENV)/installed: requirements.txt
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11) and "MANTLE needs Python 3.11 or newer, not " + sys.version.split()[0])'
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --no-deps -r requirements.txt
	$(PY) -m pip check
	touch $@

# Every placement record against its GDS; a folder with no record is an error of the checker, not a pass.
placement:
	@status=0; \
	for variant in $(VARIANTS); do \
		for record in build/records/$$variant/*.json; do \
			$(PY) -m mantle.check build/gds/$$variant/$$(basename $$record .json).gds $$record || status=1; \
		done; \
	done; \
	exit $$status

# Every cell of every variant as Magic cells in build/mag/<variant>/, each exported in its own run folder.
EXPORT = status=0; for variant in $(VARIANTS); do $(PY) -m mantle.magic $$variant || status=1; done; exit $$status

mag: all
	@$(EXPORT)

# Signoff judges the Magic export first and the GDS after it, because each run empties build/signoff/NAME and
# one test compares a ring net of the GDS run's extracted netlist with a hand calculation. The tests read the
# classic ring's run alone, so they start when it ends, beside the rest of the bulk-driven ring's run.
check: all
	@mkdir -p build; \
	status=0; \
	( $(EXPORT) ) || status=1; \
	pids=""; \
	for variant in $(VARIANTS); do \
		signoff run signoff/ulvro.toml -D variant=$$variant -D view=mag --only drc,lvs \
			>build/signoff-mag-$$variant.txt 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	pids=""; classic=""; \
	for variant in $(VARIANTS); do \
		signoff run signoff/ulvro.toml -D variant=$$variant >build/signoff-$$variant.txt 2>&1 & \
		if [ $$variant = st ]; then classic=$$!; else pids="$$pids $$!"; fi; \
	done; \
	if [ -n "$$classic" ]; then wait $$classic || status=1; fi; \
	$(PY) -m pytest -q || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	$(MAKE) --no-print-directory placement || status=1; \
	echo "signoff/pending:"; \
	sed '/^#/d;/^$$/d' signoff/pending; \
	for variant in $(VARIANTS); do \
		echo "signoff run -D variant=$$variant -D view=mag --only drc,lvs:"; cat build/signoff-mag-$$variant.txt; \
		echo "signoff run -D variant=$$variant:"; cat build/signoff-$$variant.txt; \
	done; \
	if [ -n "$(filter st,$(VARIANTS))" ]; then \
		echo "wiring capacitance of the ring nets of ulvro-st, from the extracted netlist:"; \
		$(PY) -m mantle.wirecap build/signoff/ulvro-st/netlists/ulvro.spice $(RING_NETS) || status=1; \
	fi; \
	exit $$status

clean:
	rm -rf build
