# intra-therm: every view from source, the project's own checks, sign-off and tests.
#   make            the views (GDS of every cell)
#   make signoff    the views, then `signoff run` on both configurations, concurrently
#   make test       the pytest suite (reads build/ where a test needs a built view)
#   make check-ring the closed-guard-ring check on the PNP array
#   make bench      wall time of building every view

VENV   := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := frontend sram

.PHONY: all gds signoff test check-ring bench clean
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

clean:
	rm -rf build
