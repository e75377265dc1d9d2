# ---------------------------------------------------------------------------
# Makefile   build, tests and sign-off of the readout channel
# ---------------------------------------------------------------------------

SIGNOFF  ?= signoff
TCLSH    ?= tclsh
IVERILOG ?= iverilog
MAGIC    ?= magic
PYTHON   ?= $(PYTHON_EXE)
GNUPLOT  ?= gnuplot
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout drc lvs pex plot flow test logic demo check crossings records curves clean

all: rtl

# ---------------------------------------------------------------------------
# Sequencer image for d_cosim
# ---------------------------------------------------------------------------

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s sequencer_cosim -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

# ---------------------------------------------------------------------------
# Layout of the sample-and-hold bank
# ---------------------------------------------------------------------------

# Magic stays at its prompt after an error in the script, so success is
# judged by the GDS it writes last.
layout: build/layout/sh_bank.gds

build/layout/sh_bank.gds: layout/sh_bank.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sh_bank.tcl \
	    < /dev/null > build/layout/sh_bank.log 2>&1
	@test -s $@ || { tail -20 build/layout/sh_bank.log; exit 1; }
	@grep "^sh_bank" build/layout/sh_bank.log

drc: layout
	$(SIGNOFF) run signoff/sh_bank.toml --only drc

lvs: layout
	$(SIGNOFF) run signoff/sh_bank.toml --only lvs

pex: layout
	$(SIGNOFF) extract signoff/sh_bank.toml sh_bank

plot: layout
	$(PYTHON) layout/plot_bank.py build/layout/sh_bank.gds doc/sh_bank.png

# ---------------------------------------------------------------------------
# OpenROAD flow of the sequencer
# ---------------------------------------------------------------------------

# The sign-off bench outside sign-off, with its figures in the terminal
flow:
	mkdir -p build/flow
	SIGNOFF_DIR=$(CURDIR)/build/flow $(TCLSH) bench/flow.tcl

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test:
	$(TCLSH) tests/all.tcl

# The sequencer's bench and reset test in Icarus, the logic bench of sign-off
logic:
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(TCLSH) bench/logic.tcl

demo: all layout
	$(SIGNOFF) sim signoff/channel.toml acquire --corner typical

check: all test layout
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "=== signoff run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "=== longest single ngspice run of each bench and point, seconds"; \
	grep -H "^longest_run_s" build/signoff/*/spec/*/*/command.log | sed 's|build/signoff/||; s|/command.log:longest_run_s =||'; \
	echo "=== CPU minutes of each bench"; \
	$(TCLSH) bench/cost.tcl $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS)) || status=1; \
	echo "=== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# ---------------------------------------------------------------------------
# Sweeps outside sign-off, results recorded in the design notes
# ---------------------------------------------------------------------------

# Block benches, acquire and reconstruct at the crossings of the corners
CROSSING_BENCHES := csa_loop csa_step amp_loop vref_loop shifter tau powerup acquire reconstruct

crossings: all layout
	mkdir -p build/sweep
	rm -f build/sweep/crossings.txt
	for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim sweep/crossings.toml $$bench >> build/sweep/crossings.txt || exit 1; \
	done
	cat build/sweep/crossings.txt

# Long records through the model and the datasheet's curves. Each bench's
# run folder is emptied by its next run, so what the records need is copied
# out after each.
RUNS := build/signoff/channel.sim

records: all layout
	rm -rf build/records
	mkdir -p build/records
	$(SIGNOFF) sim signoff/channel.toml model --corner typical
	cp $(RUNS).model/spec/model/typical/model.params build/records/typical.params
	cp $(RUNS).model/spec/model/typical/command.log build/records/model.log
	cp $(RUNS).model/spec/model/typical/shaper.output build/records/pulse.txt
	$(SIGNOFF) sim signoff/channel.toml reconstruct --corner typical
	cp $(RUNS).reconstruct/spec/reconstruct/typical/command.log build/records/reconstruct.log
	$(SIGNOFF) sim signoff/channel.toml noise --corner slow_cold --at temp=85
	cp $(RUNS).noise/spec/noise/slow_cold*/covariance.txt build/records/covariance.txt
	cp $(RUNS).noise/spec/noise/slow_cold*/command.log build/records/noise.log
	$(SIGNOFF) sim signoff/channel.toml model --corner slow_cold --at temp=85
	cp $(RUNS).model/spec/model/slow_cold*/model.params build/records/noise.params
	$(TCLSH) sweep/records.tcl build/records > build/records/summary.txt
	cat build/records/summary.txt

curves:
	$(GNUPLOT) -e "records='build/records'" doc/curves.gp

clean:
	rm -rf build
