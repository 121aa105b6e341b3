# intra-therm views, sign-off and tests

VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIGS := frontend sram
RUNS    ?= 300

.PHONY: all gds signoff test check-ring floorplan figures bench heater-field mc mirror-mc loop stb stb-top startup-mc gradient opamp-dc rb-tc clean
all: gds

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test,plot]"
	touch $@

gds: $(VENV)/installed
	$(PYTHON) -m intratherm.build --out build/gds

check-ring: $(VENV)/installed
	$(PYTHON) -m intratherm.checks.ring build/gds/pnp_array.gds
	$(PYTHON) -m intratherm.checks.ring build/gds/bias_pnp.gds

# Sign off both configurations at once, each line tagged with its configuration as it
# arrives, and a count of simulations every 30 s while the benches run silently.
# The make fails if either verdict is SIGNOFF FAIL or ERROR.
signoff: gds
	@mkdir -p build/signoff
	@( while sleep 30; do for c in $(CONFIGS); do \
	     echo "[$$c] $$(find build/signoff/$$c -name run.log 2>/dev/null | wc -l) simulations started"; \
	   done; done ) & watcher=$$!; \
	pids=""; for c in $(CONFIGS); do \
	  ( { signoff run signoff/$$c.toml 2>&1; echo $$? > build/signoff/$$c.rc; } \
	    | tee build/signoff/$$c.out | sed -u "s/^/[$$c] /" ) & \
	  pids="$$pids $$!"; done; wait $$pids; kill $$watcher
	@status=0; for c in $(CONFIGS); do \
	  tail -n 1 build/signoff/$$c.out > build/signoff/$$c.verdict; \
	  [ "$$(cat build/signoff/$$c.rc)" = 0 ] || status=1; done; exit $$status

# Floorplan of the built front end. The layout is only read, never rebuilt, so that it
# keeps the hash that the sign-off report lists.
floorplan: $(VENV)/installed
	$(PYTHON) -m intratherm.render build/gds/frontend.gds doc/floorplan.png --width 1200 \
	  --run build/signoff/frontend --command "make floorplan"

# Datasheet plots into doc/ and tables on stdout, from the last front-end sign-off run
figures: $(VENV)/installed
	$(PYTHON) -m intratherm.figures build/signoff/frontend doc --command "make figures"

test: $(VENV)/installed
	$(PYTHON) -m pytest -v

bench: $(VENV)/installed
	$(PYTHON) -m intratherm.bench

# Silicon resistance of the drawn heater by a field solve of its metal 2, about 6 GB and
# two minutes on the finest grid
heater-field: gds
	$(PYTHON) -m intratherm.analysis.field build/gds/heater.gds

# Characterisation on the schematic
# Each run keeps a folder of its own, because signoff sim empties the one it writes and
# by default that is the sign-off's.
mc: $(VENV)/installed
	signoff sim signoff/frontend.toml dem --schematic --samples $(RUNS) --out build/signoff/frontend.sim.mc

mirror-mc: $(VENV)/installed
	signoff sim signoff/frontend.toml mirror --schematic --samples 40 --out build/signoff/frontend.sim.mirror_mc

loop: $(VENV)/installed
	signoff sim signoff/frontend.toml loop --schematic --at temp=-40,27,125 --at vdd=1.62,1.8,1.98 --out build/signoff/frontend.sim.loop

stb: $(VENV)/installed
	signoff sim signoff/frontend.toml stb --schematic --out build/signoff/frontend.sim.stb

# Second method for the loop's margins, on the whole extracted top cell, where the stb
# bench assembles the loop from the extracted cells
stb-top: gds
	signoff sim signoff/frontend.toml stb_top --at temp=-40,27,125 --out build/signoff/frontend.sim.stb_top

# Start-up of the extracted front end under mismatch at the cold, slow corners
startup-mc: gds
	signoff sim signoff/frontend.toml startup --corner ss,ss_res_low --samples 40 --at temp=-40 --out build/signoff/frontend.sim.startup_mc

gradient: $(VENV)/installed
	signoff sim signoff/frontend.toml gradient --schematic --out build/signoff/frontend.sim.gradient

opamp-dc: $(VENV)/installed
	signoff sim signoff/frontend.toml opamp_dc --schematic --corner ss,tt --at vdd=1.62 --at temp=-40 --out build/signoff/frontend.sim.opamp_dc.cold
	signoff sim signoff/frontend.toml opamp_dc --schematic --corner ff,tt --at vdd=1.98 --at temp=125 --out build/signoff/frontend.sim.opamp_dc.hot

# Rb at ss and ff is the hand value of the Rb test, since the rb bench runs at tt only
rb-tc: $(VENV)/installed
	signoff sim signoff/frontend.toml supply rb_tc --schematic --corner tt --at temp=-40,27,125 --at vdd=1.8 --out build/signoff/frontend.sim.rb_tc.tt
	signoff sim signoff/frontend.toml supply --schematic --corner ff --at temp=125 --at vdd=1.62,1.8 --out build/signoff/frontend.sim.rb_tc.ff_flat
	signoff sim signoff/frontend.toml rb_tc --schematic --corner ff --at temp=125 --at vdd=1.62,1.8 --at rb_nominal=112.628k --out build/signoff/frontend.sim.rb_tc.ff
	signoff sim signoff/frontend.toml sweep --schematic --corner tt,ss,ff --out build/signoff/frontend.sim.sweep_flat
	signoff sim signoff/frontend.toml sweep_rb_tc --schematic --corner tt --out build/signoff/frontend.sim.sweep_rb_tc.tt
	signoff sim signoff/frontend.toml sweep_rb_tc --schematic --corner ss --at rb_nominal=152.336k --out build/signoff/frontend.sim.sweep_rb_tc.ss
	signoff sim signoff/frontend.toml sweep_rb_tc --schematic --corner ff --at rb_nominal=112.628k --out build/signoff/frontend.sim.sweep_rb_tc.ff

clean:
	rm -rf build
