CELLS := apagate_sense apagate_comparator apagate_quench_logic apagate_level_shifter \
         apagate_quench_driver apagate_bias apagate_ladder
NETLISTS := $(CELLS:%=build/xschem/%.spice)
INCLUDES := $(CELLS:%=build/spice/%.spice) build/spice/apagate_channel.spice
CHANNEL_CELLS := apagate_sense apagate_comparator apagate_quench_logic apagate_level_shifter \
                 apagate_quench_driver
SEQUENCER := build/rtl/apagate_sequencer.vvp
PYTHON_EXE ?= python3

.PHONY: all netlists rtl layout cases test pixel offrow signoff clean

all: netlists rtl layout

netlists: $(NETLISTS) $(INCLUDES)

# xschem writes the top cell with a commented .subckt line, which the sign-off tool reads as it is.
# Runs that start together can exit with no netlist unless undo_type is memory.
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Decks and the channel's LVS schematic include these copies, whose top .subckt lines are live.
build/spice/%.spice: build/xschem/%.spice
	@mkdir -p build/spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

build/spice/apagate_channel.spice: $(CHANNEL_CELLS:%=build/spice/%.spice) spice/apagate_channel.spice
	cat $^ > $@

rtl: $(SEQUENCER)

$(SEQUENCER): rtl/apagate_sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s apagate_sequencer -o $@ rtl/apagate_sequencer.sv

layout: build/layout/apagate_channel.gds

build/layout/apagate_channel.gds: layout/apagate_channel.py
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/apagate_channel.py $@

cases:
	sh -e tests/cases/photons.cmds

test: all
	tclsh tests/run.tcl

pixel: all
	signoff sim signoff/apagate.toml pixel_weak --corner tt

# Benches that no row reads, run at the corner where they matter
offrow: all
	signoff sim signoff/apagate.toml level_shifter --corner slow_cold
	signoff sim signoff/apagate.toml driver --corner slow_cold

signoff: all
	signoff run signoff/apagate.toml

clean:
	rm -rf build

# CORNER CROSSINGS
# Run outside CI, three simulations at a time. Each run gets its own --out folder, because signoff
# refuses a second run in a folder that is in use. A failed run still leaves its log and exit line,
# and the deck's and post script's logs are copied beside it, since signoff shortens long summaries.
CROSSING_BENCHES := stop rearm level_shifter shifter_floor driver gate_fall offset ladder startup
CROSSINGS := ss_hot_low ff_hot_low ss_cold_fastpassives ff_hot_slowpassives tt_res_wcs tt_res_bcs
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=build/crossings/$(bench).%.log))

.PHONY: crossings crossing_runs

crossings: netlists rtl
	rm -rf build/crossings
	$(MAKE) -j3 crossing_runs
	tclsh bench/post/crossings.tcl build/crossings "$(CROSSING_BENCHES)" "$(CROSSINGS)" > build/crossings/table.md; \
	status=$$?; cat build/crossings/table.md; exit $$status

crossing_runs: $(CROSSING_LOGS)

$(CROSSING_LOGS): build/crossings/%.log:
	@mkdir -p build/crossings
	rm -f build/crossings/$*.run.log build/crossings/$*.post.log
	signoff sim bench/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  -j 1 --out build/signoff/crossings.sim.$* > $@.part 2>&1; echo "exit $$?" >> $@.part
	for log in run post; do \
	  run=build/signoff/crossings.sim.$*/spec/$(subst .,/,$*)/$$log.log; \
	  if [ -f $$run ]; then cp $$run build/crossings/$*.$$log.log; fi; \
	done
	mv $@.part $@
