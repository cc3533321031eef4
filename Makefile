# Octaphase: build, tests and the sign-off run
SIGNOFF ?= signoff
CONFIG  := signoff/octaphase.toml

.PHONY: all tools test tools-test signoff loop whole-loop osc speed plots clean

all: tools

tools:
	$(MAKE) -C tools

tools-test: tools
	$(MAKE) -C tools test

# The test command of the README: measurement tests, then the whole sign-off run
test: tools-test
	$(SIGNOFF) run $(CONFIG)

signoff: tools
	$(SIGNOFF) run $(CONFIG)

# The loop at the typical corner as CI runs it: settling with the oscillator behavioural, then the
# transistor core started in lock
loop: tools
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# The main job: the whole transistor loop from the preset to lock at the typical corner (about an hour)
whole-loop: tools
	$(SIGNOFF) sim $(CONFIG) wholeloop --corner tt

osc: tools
	$(SIGNOFF) sim $(CONFIG) osc --corner tt

# ngspice speed on the kit, for the datasheet's simulation cost table
speed: tools
	$(SIGNOFF) sim $(CONFIG) speed --corner tt

# Tuning curves and lock transient, from the last osc and loop runs at tt
plots:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 doc/plots/make_plots.py

clean:
	$(MAKE) -C tools clean
	rm -rf build
