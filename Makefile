SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2
export SPICE_USERINIT_DIR := $(CURDIR)/build/spice

CELLS := core_lb core_hb bank_lb bank_hb varactor gate_bias bias buffer latch
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/netlist/%.spice)

.PHONY: all netlist noise test pytest signoff sim repeat dead clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlist build/spice/.spiceinit noise

noise: build/noise/kick.spice

# start-up kick: white noise scaled to the tank's own noise current at typical
build/noise/kick.spice: benches/blocks/kick_noise.sp tidetank/noise.py $(NETLISTS) $(wildcard spice/*.spice)
	tools/spicerun tt benches/blocks/kick_noise.sp build/noise/run
	$(PYTHON) -m tidetank.noise build/noise/run/run.log $@ --seed 1

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: all pytest signoff

# whole IP at typical in both modes
sim: all
	tools/spicerun tt benches/function.sp build/run/function-tt
	$(PYTHON) -m tidetank.post function build/run/function-tt

netlist: $(NETLISTS)

# xschem leaves the top level as comments unless top_is_subckt is set
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@

build/spice/.spiceinit:
	@mkdir -p build/spice
	{ echo 'set num_threads=1'; \
	  echo 'setcs sourcepath = ( $$sourcepath $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models $(CURDIR) )'; \
	  for f in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi '$$f'"; done; } > $@

clean:
	rm -rf build

# R6: a repeated start-up gives the same figures, and a tank with its tails
# disabled gives failing figures rather than stale ones
repeat: all
	for run in first second; do \
	  SEED=3 tools/spicerun ss_cold benches/startup.sp build/run/repeat-$$run >/dev/null; \
	  $(PYTHON) -m tidetank.post startup build/run/repeat-$$run > build/run/repeat-$$run.txt; done
	cat build/run/repeat-first.txt
	cmp build/run/repeat-first.txt build/run/repeat-second.txt && echo "repeat: identical figures"

dead: all
	@mkdir -p build/run
	printf '* ends with every tail disabled\n.include benches/ends.sp\n.param enable=0\n' > build/run/ends_dead.sp
	tools/spicerun tt build/run/ends_dead.sp build/run/ends-dead >/dev/null
	$(PYTHON) -m tidetank.post ends build/run/ends-dead

# datasheet curve from the waveforms of make sim
doc/function_tt.png: tools/plot_function.py build/run/function-tt/function_lb.txt
	PYTHONPATH=. $(PYTHON) tools/plot_function.py build/run/function-tt
