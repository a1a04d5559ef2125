PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(HD)/spice/sky130_fd_sc_hd.spice
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid rtl gds layout_plot sim lock-plot crossings offset-breakdown model-records power-blocks paired-cpu flow datasheet test clean

all: gmid rtl gds

# GM/ID TABLES
gmid: build/gmid/tables.done

build/gmid/tables.done: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid
	touch $@

# SEQUENCER
rtl: build/rtl/sequencer_cosim.so build/rtl/sequencer_check build/rtl/sequencer_gates.spice build/rtl/clock_40k.txt

# d_cosim model for the channel benches. vlnggen takes .v names, so the sources are copied.
build/rtl/sequencer_cosim.so: $(RTL)
	rm -rf build/rtl/verilator
	mkdir -p build/rtl/verilator
	cp rtl/sequencer.sv build/rtl/verilator/sequencer.v
	cp rtl/sequencer_cosim.sv build/rtl/verilator/sequencer_cosim.v
	cd build/rtl/verilator && ngspice vlnggen -- -sv -Wall -Wno-DECLFILENAME sequencer_cosim.v sequencer.v > vlnggen.log 2>&1
	test -f build/rtl/verilator/sequencer_cosim.so || (cat build/rtl/verilator/vlnggen.log; false)
	cp build/rtl/verilator/sequencer_cosim.so $@.new
	mv $@.new $@

# d_source clock of the channel benches: rising edges at 22.55 us plus 25 us steps, falling 12.5 us
# later, up to 5.5 ms
build/rtl/clock_40k.txt:
	mkdir -p build/rtl
	awk 'BEGIN { print "0 0s"; for (k = 0; k < 220; k++) printf "%.6e 1s\n%.6e 0s\n", 22.55e-6 + 25e-6 * k, 35.05e-6 + 25e-6 * k }' > $@

build/rtl/sequencer_check: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

build/rtl/sequencer_gates.v: rtl/sequencer.sv rtl/synth.ys
	mkdir -p build/rtl
	sed 's#{LIBERTY}#$(LIBERTY)#g' rtl/synth.ys > build/rtl/synth.ys
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log build/rtl/synth.ys

build/rtl/sequencer_gates.spice: build/rtl/sequencer_gates.v tools/gates_to_spice.py
	$(PYTHON) tools/gates_to_spice.py $< $(KIT_SPICE) $@

# LAYOUT
gds: build/gds/comparator.gds

build/gds/comparator.gds: layout/comparator.py
	mkdir -p build/gds
	$(PYTHON) layout/comparator.py $@

layout_plot: build/gds/comparator.gds
	$(PYTHON) tools/plot_layout.py $< doc/comparator_layout.png

# MAIN JOB
sim: rtl gds
	signoff sim signoff/drawtune.toml channel_lock --corner tt
	$(PYTHON) tools/plot_lock.py build/signoff/drawtune.sim.channel_lock/spec/channel_lock/tt build/lock_tt.png \
	  --run "single-bench signoff sim"

# LOCK PLOT
# doc/lock_tt.png from channel_lock at tt of a whole signoff run in RUN_FOLDER, named by RUN in the title
RUN_FOLDER ?= build/signoff/drawtune
lock-plot:
	@test "$(origin RUN)" != "file" || (echo "name the run: make lock-plot RUN=\"...\""; false)
	$(PYTHON) tools/plot_lock.py $(RUN_FOLDER)/spec/channel_lock/tt doc/lock_tt.png --run "$(RUN)"

# CROSSED CORNERS
# short block benches at the crossed corners, outside CI
crossings: rtl gds
	$(PYTHON) tools/crossings.py

# PATH OFFSET BY BLOCK
# Outside CI: the path offset bench with mismatch in one block at a time, 10 samples each.
BREAKDOWN_SAMPLES ?= 10
offset-breakdown: rtl gds
	mkdir -p build/offset_breakdown
	for block in multiplier lowpass comparator; do \
	  signoff sim tools/offset_breakdown.toml path_offset_$$block --corner tt --samples $(BREAKDOWN_SAMPLES) \
	    > build/offset_breakdown/$$block.log 2>&1; status=$$?; \
	  cat build/offset_breakdown/$$block.log; test $$status = 0 || exit 1; \
	done

# MODEL RECORDS
# Outside CI: lock time of the model for every run length of the adaptive step from 4 to 16, against
# start offset, gain code and a move of the optimum at each corner, with parameters from the model
# bench's block runs at that corner.
model-records: rtl gds
	$(PYTHON) model/records.py --out doc/model_records.rst

# POWER BY BLOCK
# Outside CI: the power deck with every block on its own supply branch, at tt.
power-blocks: rtl gds
	signoff sim tools/power_blocks.toml power_blocks --corner tt

# PAIRED CPU
# Outside CI: one side of channel_lock at tt on revision BASE and on this tree at the same time,
# one thread each, and the ratio of their CPU times.
BASE ?= a451114
paired-cpu:
	tools/paired_cpu.sh $(BASE) build/paired

# SEQUENCER LAYOUT
# the stock OpenROAD flow by hand, as the sequencer_flow bench runs it
flow:
	$(PYTHON) flow/run.py build/flow

# DATASHEET
# tables and plots from the last whole signoff run; RUN names the run in the tables
RUN ?= the last signoff run in build/signoff/drawtune
datasheet:
	$(PYTHON) tools/datasheet.py build/signoff/drawtune --run "$(RUN)" --out doc

# CHECKS
test: all
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff_$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff_$$(basename $$config .toml).log | grep -q "SIGNOFF FAIL\|SIGNOFF ERROR" && status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
