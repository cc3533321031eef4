# Octaphase: build, tests and the sign-off run
SIGNOFF ?= signoff
CONFIG  := signoff/octaphase.toml

CORNER  ?= tt

.PHONY: all setup tools model test tools-test model-test signoff loop whole-loop osc mismatch flow crossings held doubled-wire \
	clkwire2 wire2 wholeloop-clkwire2 wholeloop-wire2 tables speed plots clean

all: tools model

# Debian packages and tools that every target below uses, installed where missing
setup:
	bash tools/setup.sh

tools:
	$(MAKE) -C tools

model:
	$(MAKE) -C model

tools-test: tools
	$(MAKE) -C tools test

model-test: model
	$(MAKE) -C model test

# The test command of the README: measurement and model tests, the open items, then the whole sign-off run.
# signoff's verdict covers its own rows only, so the project's open items are printed here.
test: setup
	$(MAKE) tools-test model-test
	@echo "Open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/  */ /' signoff/pending
	$(SIGNOFF) run $(CONFIG)

signoff: tools model
	$(SIGNOFF) run $(CONFIG)

# The loop at the typical corner as CI runs it: settling with the oscillator behavioural, then the
# transistor core started in lock
loop: tools
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# The main job: the whole transistor loop from the preset to lock (about an hour and a half at tt);
# CORNER=ss or CORNER=ff runs it at another corner
whole-loop: setup
	$(MAKE) tools model
	$(SIGNOFF) sim $(CONFIG) wholeloop --corner $(CORNER) --out build/signoff/wholeloop_$(CORNER)

osc: tools
	$(SIGNOFF) sim $(CONFIG) osc --corner tt

# Twenty fixed seeds of threshold offset on the clock path, at the typical corner
mismatch: tools
	$(SIGNOFF) sim $(CONFIG) mismatch --corner tt

# The controller through ORFS and its routed timing at the slow and fast libraries, as CI runs it
flow: setup
	$(SIGNOFF) sim $(CONFIG) flow

# The doubled-wire rerun, outside CI: the clock path's wire loads doubled (delay cells, D2S, phase buffers and
# their routes), then every wire load doubled for comparison, each with the whole loop at tt. A failing bench
# does not stop the others; every figure and failure is in each folder's spec/table.md and logs. The four parts
# can run at once (make -j 4 doubled-wire), since every ngspice run takes one of the machine's slots.
doubled-wire: clkwire2 wholeloop-clkwire2 wire2 wholeloop-wire2

clkwire2 wire2: tools model
	-$(SIGNOFF) sim $(CONFIG) osc loop model mismatch --corner tt,ss,ff --at $(subst 2,,$@)=2 --out build/signoff/$@

wholeloop-clkwire2 wholeloop-wire2: tools model
	-$(SIGNOFF) sim $(CONFIG) wholeloop --corner tt --at $(subst 2,,$(subst wholeloop-,,$@))=2 \
		--out build/signoff/$(subst -,_,$@)

# The oscillator, loop and model benches at the four crossings of the corners, outside CI: the other diagonal of
# temperature, and the passives against the process
crossings: tools model
	-$(SIGNOFF) sim $(CONFIG) osc loop model --corner ss --at temp=85 --out build/signoff/crossing_ss_hot
	-$(SIGNOFF) sim $(CONFIG) osc loop model --corner ff --at temp=-40 --out build/signoff/crossing_ff_cold
	-$(SIGNOFF) sim $(CONFIG) osc loop model --corner ss --at rscale=0.8 --at cscale=0.8 --out build/signoff/crossing_ss_low_passives
	-$(SIGNOFF) sim $(CONFIG) osc loop model --corner ff --at rscale=1.2 --at cscale=1.2 --out build/signoff/crossing_ff_high_passives

# The loop calibrated at one end of -40 to 85 C and held at the other, beside the loop run where it was calibrated,
# at N = 14, 16 and 18 and every corner; CI runs the held loops at ss alone
held: tools model
	-$(SIGNOFF) sim $(CONFIG) heldends --corner tt,ss,ff --out build/signoff/held

# ngspice speed on the kit, for the datasheet's simulation cost table
speed: tools
	$(SIGNOFF) sim $(CONFIG) speed --corner tt

# Tuning curves and lock transient, from the last osc and loop runs at tt
plots:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 doc/plots/make_plots.py

# The datasheet's doubled-wire table, from CI's run folder and the make doubled-wire folders
tables:
	python3 doc/tables/doubled_wire.py

clean:
	$(MAKE) -C tools clean
	$(MAKE) -C model clean
	rm -rf build
