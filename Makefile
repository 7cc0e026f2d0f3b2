CELLS := apagate_sense apagate_comparator apagate_quench_logic apagate_level_shifter \
         apagate_quench_driver apagate_bias apagate_ladder
NETLISTS := $(CELLS:%=build/xschem/%.spice)
INCLUDES := $(CELLS:%=build/spice/%.spice) build/spice/apagate_channel.spice
CHANNEL_CELLS := apagate_sense apagate_comparator apagate_quench_logic apagate_level_shifter \
                 apagate_quench_driver
SEQUENCER := build/rtl/apagate_sequencer.vvp

.PHONY: all netlists rtl cases test pixel offrow signoff clean

all: netlists rtl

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
