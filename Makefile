# intra-therm: every view from source, the project's own checks, sign-off and tests.
#   make            the views (GDS of every cell)
#   make signoff    the views, then `signoff run` on both configurations, concurrently
#   make test       the pytest suite (reads build/ where a test needs a built view)
#   make check-ring the closed-guard-ring check on the PNP array
#   make bench      wall time of building every view
#   make mc RUNS=N  the dem bench on N mismatch samples (the specification keeps 40)
#   make mirror-mc  the unit sources' mismatch on 40 samples; make loop: the bias loop's
#                   operating point at every corner, -40, 27 and 125 C (sizing study)
#   make gradient   the unit current's shift when the mirror's outputs run 2 K hotter
#                   than its reference (second plan review, case 2)

VENV   := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := frontend sram

.PHONY: all gds signoff test check-ring bench mc mirror-mc loop gradient clean
RUNS ?= 300
all: gds

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

gds: $(VENV)/installed
	$(PYTHON) -m intratherm.build --out build/gds

check-ring: $(VENV)/installed
	$(PYTHON) -m intratherm.checks.ring build/gds/pnp_array.gds

# Both configurations run at once, each whole; the make fails if either is SIGNOFF FAIL
# or ERROR. Each verdict line is kept in build/signoff/NAME.verdict.
signoff: gds
	@mkdir -p build/signoff
	@pids=""; for c in $(CONFIGS); do \
	  ( signoff run signoff/$$c.toml > build/signoff/$$c.out 2>&1; echo $$? > build/signoff/$$c.rc ) & \
	  pids="$$pids $$!"; done; wait $$pids
	@status=0; for c in $(CONFIGS); do \
	  cat build/signoff/$$c.out; tail -n 1 build/signoff/$$c.out > build/signoff/$$c.verdict; \
	  [ "$$(cat build/signoff/$$c.rc)" = 0 ] || status=1; done; exit $$status

test: $(VENV)/installed
	$(PYTHON) -m pytest -q

bench: $(VENV)/installed
	$(PYTHON) -m intratherm.bench

# The benches run on the schematic until the front end is laid out.
mc: $(VENV)/installed
	signoff sim signoff/frontend.toml dem --schematic --samples $(RUNS)

mirror-mc: $(VENV)/installed
	signoff sim signoff/frontend.toml mirror --schematic --samples 40

loop: $(VENV)/installed
	signoff sim signoff/frontend.toml loop --schematic --at temp=-40,27,125

gradient: $(VENV)/installed
	signoff sim signoff/frontend.toml gradient --schematic

clean:
	rm -rf build
