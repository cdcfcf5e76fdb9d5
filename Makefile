SHELL := /bin/bash
PYTHON ?= python3
# a python with KLayout's module, for the layout plot
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2
export SPICE_USERINIT_DIR := $(CURDIR)/build/spice

CELLS := core_lb core_hb bank_lb bank_hb varactor gate_bias bias buffer latch
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/netlist/%.spice)

.PHONY: all netlist noise test pytest signoff sim repeat dead clean datasheet

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlist build/spice/.spiceinit noise

noise: build/noise/kick.spice

# start-up kick: white noise scaled to the tank's own noise current at typical,
# lasting as long as the longest oscillating transient (tests/test_noise.py holds it there)
KICK_DURATION := 160e-9

build/noise/kick.spice: benches/blocks/kick_noise.sp tidetank/noise.py $(NETLISTS) $(wildcard spice/*.spice) Makefile
	signoff sim signoff/tidetank.toml kick --corner tt --out build/noise/density -j 1
	$(PYTHON) -m tidetank.noise build/noise/density/spec/kick/tt/run.log $@ --seed 1 --duration $(KICK_DURATION)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: all pytest signoff

# whole IP at typical in both modes
sim: all
	signoff sim signoff/tidetank.toml function --corner tt --out build/run/function -j 1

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
# disabled gives failing figures rather than stale ones. Both run on the
# schematic, which tests the same measurement several times faster than the
# extracted core. signoff sim exits 1 when a row is missed, so each target
# reads the figures that the post step wrote and fails when a run left none.
REPEAT := build/run/repeat

repeat: all
	@mkdir -p build/run
	for run in first second; do \
	  signoff sim signoff/tidetank.toml startup --corner ss_cold --samples 2 --seed 3 --schematic \
	    --out $(REPEAT)-$$run -j 1 > $(REPEAT)-$$run.log; \
	  cat $(REPEAT)-$$run/spec/startup/ss_cold_sample_*/post.log > $(REPEAT)-$$run.txt || exit 1; \
	  [ $$(grep -c '^hb_ns = ' $(REPEAT)-$$run.txt) = 2 ] || { cat $(REPEAT)-$$run.log; exit 1; }; done
	cat $(REPEAT)-first.txt
	cmp $(REPEAT)-first.txt $(REPEAT)-second.txt && echo "repeat: identical figures"

DEAD := build/run/dead/spec/ends/tt_enable_0.0/post.log

dead: all
	-signoff sim signoff/tidetank.toml ends --corner tt --at enable=0 --schematic --out build/run/dead -j 1
	grep -qx 'device_max_v = 99' $(DEAD)
	grep -qx 'junction_max_v = 99' $(DEAD)
	! grep -E '^[a-z_]+_(swing_v|ratio|tail_v) = [^0]' $(DEAD)
	@echo "dead: every figure at its failing value"

# datasheet from the folders that signoff run leaves (figures, model curves, function power)
DATASHEET_RUNS ?= build/signoff/tidetank build/signoff/tankcore build/signoff/swing
DATASHEET_OUT ?= doc

datasheet:
	$(PYTHON) -m tidetank.datasheet $(DATASHEET_RUNS) --out $(DATASHEET_OUT)

# datasheet curve from the waveforms of make sim
doc/function_tt.png: tools/plot_function.py build/run/function/spec/function/tt/function_lb.txt
	PYTHONPATH=. $(PYTHON) tools/plot_function.py build/run/function/spec/function/tt

# tank core layout: one Magic script per cell, written as GDS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := core_lb core_hb bank_lb bank_hb varactor
LAYOUTS := $(LAYOUT_CELLS:%=build/layout/%.gds)

.PHONY: layout
all: layout
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

doc/layout.png: tools/plot_layout.py $(LAYOUTS)
	$(PYTHON_EXE) tools/plot_layout.py $@ $(LAYOUTS)

# divider sweep, outside CI: buffer and div2 from a drive that grows over 20 ns, at
# the p3 level of each mode (0.3 V below 4.6 GHz in mode 0, 0.5 V in mode 1), at the
# slowest and the fastest latch. Fails unless every point divides by 2 within 0.001.
SWEEP := build/run/divider-sweep

.PHONY: divider-sweep
divider-sweep: all
	@rm -rf $(SWEEP) && mkdir -p $(SWEEP)
	-signoff sim signoff/tidetank.toml divider --corner ss_hot,ff_cold --samples 0 -j 2 --out $(SWEEP)/mode0 \
	  --at fin=2.9e9,3.4e9,4.0e9,4.6e9 --at drive=0.32 > $(SWEEP)/mode0.log
	-signoff sim signoff/tidetank.toml divider --corner ss_hot,ff_cold --samples 0 -j 2 --out $(SWEEP)/mode1 \
	  --at fin=4.3e9,4.6e9,5.2e9,5.8e9,6.4e9,6.7e9 --at drive=0.54 > $(SWEEP)/mode1.log
	@awk -F' = ' 'FNR == 1 { if (run) row(); run = FILENAME; sub(/\/post.log$$/, "", run); sub(/.*\//, "", run); \
	    delete value } { value[$$1] = $$2 } \
	  function row() { ratio = ("ratio" in value) ? value["ratio"] : "none"; \
	    good = (ratio != "none" && ratio >= 1.999 && ratio <= 2.001); bad += !good; count++; \
	    printf "%-42s %8s %8s %8s %8s %s\n", run, value["drive_v"], value["clock_v"], ratio, value["swing_v"], good ? "" : "MISS" } \
	  BEGIN { printf "%-42s %8s %8s %8s %8s\n", "run", "drive_v", "clock_v", "ratio", "swing_v" } \
	  END { if (run) row(); printf "%d points, %d missed\n", count, bad; exit (bad > 0 || count != 20) }' \
	  $(SWEEP)/mode*/spec/divider/*/post.log > $(SWEEP)/table.txt; status=$$?; cat $(SWEEP)/table.txt; exit $$status

# end-code swings at every crossing of supply and temperature with typical, slow and fast devices,
# outside CI: the ends bench at vtune as it stands (mirror 0) and at the other end of its range
# (mirror 1). Fails unless each of the 26 runs printed all four swings at 0.5 V or more; device_max_v
# is printed and not judged here.
SWING_CROSSINGS := build/run/swing-crossings
SWING_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot,ff_hot_low,tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high,ss_cold_high,ss_hot_high,ff_cold_low

.PHONY: swing-crossings
swing-crossings: all
	@rm -rf $(SWING_CROSSINGS) && mkdir -p $(SWING_CROSSINGS)
	-signoff sim crossings/swing.toml ends --corner $(SWING_CORNERS) --at mirror=0,1 -j $$(nproc) \
	  --out $(SWING_CROSSINGS) > $(SWING_CROSSINGS).log
	@awk -F' = ' 'FNR == 1 { if (run) row(); run = FILENAME; sub(/\/post.log$$/, "", run); sub(/.*\//, "", run); \
	    delete value } { value[$$1] = $$2 } \
	  function row() { good = 1; line = sprintf("%-28s", run); \
	    for (i = 1; i <= 4; i++) { name = ends[i] "_swing_v"; found = (name in value); \
	      good = good && found && value[name] >= 0.5; line = line sprintf(" %8s", found ? value[name] : "none") } \
	    bad += !good; count++; printf "%s %8s %s\n", line, value["device_max_v"], good ? "" : "MISS" } \
	  BEGIN { split("lb_low lb_high hb_low hb_high", ends, " "); \
	    printf "%-28s %8s %8s %8s %8s %8s\n", "run", "lb 15", "lb 0", "hb 7", "hb 0", "device" } \
	  END { if (run) row(); printf "%d runs, %d missed\n", count, bad; exit (bad > 0 || count != 26) }' \
	  $(SWING_CROSSINGS)/spec/ends/*/post.log > $(SWING_CROSSINGS)/table.txt; status=$$?; \
	  cat $(SWING_CROSSINGS)/table.txt; exit $$status

# tank core simulated from merged extraction: Magic's fingers of one device become
# one kit instance with m copies, which ngspice runs several times faster
MERGED := $(LAYOUT_CELLS:%=build/merged/%.spice)

.PHONY: merged
all: merged
merged: $(MERGED)

# the start-up kick is scaled from the tank, which the sign-off simulates from these netlists
build/noise/kick.spice: $(MERGED)

build/merged/%.spice: build/layout/%.gds build/netlist/%.spice signoff/tankcore.toml tidetank/merge.py
	@mkdir -p build/merged/magic
	signoff extract signoff/tankcore.toml $* -D extracted= --to build/merged/magic --out build/merged/log/$* -j 1
	@head -1 build/merged/magic/$*.spice | grep -q "extracted by Magic" || { echo "build/merged/magic/$*.spice is no Magic extraction"; exit 1; }
	$(PYTHON) -m tidetank.merge build/merged/magic/$*.spice $@

# code steps at three more phases of the tank, outside CI: CI runs the code-step bench at
# shift 0 only. The low-band period is about 0.28 ns and the high band's 0.2 ns there.
PHASES := build/run/codestep-phases
PHASE_SHIFTS := 60p 120p 180p

.PHONY: codestep-phases
codestep-phases: all
	@rm -rf $(PHASES) && mkdir -p $(PHASES)
	for shift in $(PHASE_SHIFTS); do \
	  signoff sim signoff/tidetank.toml codestep --corner ss_hot --at shift=$$shift -j 1 \
	    --out $(PHASES)/$$shift > $(PHASES)/$$shift.log; \
	  grep -q '^lb_min_v = ' $(PHASES)/$$shift/spec/codestep/*/post.log \
	    && grep -q '^hb_min_v = ' $(PHASES)/$$shift/spec/codestep/*/post.log \
	    || { cat $(PHASES)/$$shift.log; exit 1; }; done
	grep -H '_min_v\|_divides\|ratio' $(PHASES)/*/spec/codestep/*/post.log

# conduction fraction of each pair device at the four ends, outside CI: it reads the
# devices' channel currents by name, which only the schematic keeps
CONDUCTION := build/run/conduction

.PHONY: conduction
conduction: all
	@mkdir -p build/run
	-signoff sim signoff/tidetank.toml conduction --corner tt --schematic -j 1 --out $(CONDUCTION) > $(CONDUCTION).log
	grep '_fraction = ' $(CONDUCTION)/spec/conduction/tt/post.log

# passives against transistors, outside CI: each block's shortest bench at both crossings.
# signoff sim exits 1 when a row is missed, so the figures are read from each run's log, and
# any run that printed an error fails the target. bias_op reads device values from the tail
# devices, which only the schematic keeps under their names, so it runs on the schematic.
CROSSINGS := build/run/crossings
CROSSING_BENCHES := loopgain divider bias_op cmin loss

.PHONY: crossings
crossings: all
	@rm -rf $(CROSSINGS) && mkdir -p $(CROSSINGS)
	for bench in $(CROSSING_BENCHES); do \
	  netlist=$$([ $$bench = bias_op ] && echo --schematic); \
	  signoff sim crossings/tidetank.toml $$bench --corner ss_hot_bcs,ff_cold_wcs --samples 0 -j 2 $$netlist \
	    --out $(CROSSINGS)/$$bench > $(CROSSINGS)/$$bench.log; \
	  grep -q "^$$bench ss_hot_bcs: [a-z]" $(CROSSINGS)/$$bench.log \
	    && grep -q "^$$bench ff_cold_wcs: [a-z]" $(CROSSINGS)/$$bench.log \
	    && ! grep -qi 'error\|not measured\|no value' $(CROSSINGS)/$$bench.log \
	    || { cat $(CROSSINGS)/$$bench.log; exit 1; }; done
	cat $(CROSSINGS)/*.log
