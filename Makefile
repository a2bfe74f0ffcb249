# d_cosim library of the sequencer, built by ngspice's vlnggen script around Verilator

RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv
BUILD := build/rtl
GDS := build/gds/column.gds
TIMING := build/flow/sequencer_timing.spice

.PHONY: all test clean march
all: $(BUILD)/sequencer.so $(GDS) $(TIMING)

# vlnggen takes its output name from a .v source only, so the .sv sources come out as a bare
# ".so" beside "_obj_dir". It also exits with status 0 when Verilator fails, so the move is the
# check that the library was built.
$(BUILD)/sequencer.so: $(RTL)
	rm -rf $(BUILD)/.so $(BUILD)/_obj_dir $@
	mkdir -p $(BUILD)
	cd $(BUILD) && ngspice vlnggen -- --top-module sequencer_cosim $(addprefix $(CURDIR)/,$(RTL))
	mv $(BUILD)/.so $@

# Routed sequencer's clock-to-output delays. The sign-off compares them with the committed
# cells/sequencer_timing.spice, which the macro runs read.
$(TIMING): rtl/sequencer.sv $(wildcard flow/*)
	bash flow/run.sh build/flow

# drawn column, never committed
$(GDS): layout/column.py
	python3 layout/column.py $@

# Transparent huge pages for ngspice's heap. A macro run holds 2.7 GB, most of it the model cards
# that each kit transistor carries, and huge pages took a tenth off its CPU time (the first 330 ns
# of macro_fast at four corners, with and without, eight runs side by side; the same peak memory).
export GLIBC_TUNABLES := glibc.malloc.hugetlb=1

# One sign-off job a core, no more than the memory holds at 2.9 GB a job: a macro run on the
# extracted columns peaks at 2.64 GB.
JOBS := $(shell n=$$(nproc); m=$$(awk '/^MemAvailable/ {print int($$2 / 2900000)}' /proc/meminfo); \
	[ "$$m" -lt "$$n" ] && n=$$m; [ "$$n" -lt 1 ] && n=1; echo $$n)

# The project's tests: the Python searches' unit tests, then the whole sign-off of the drawn
# column and of the macro
test: all
	python3 -m pytest -q
	signoff run signoff/column.toml -j 3
	signoff run signoff/dingo_bank.toml -j $(JOBS)

# The first run to try: the march on the whole macro at the typical corner, 27 C, on one core
# (about 10 minutes). signoff prints its table only at the end, so the deck's own progress lines
# are shown as they come.
MARCH := build/march
march: all
	@rm -rf $(MARCH)
	@echo "macro_fast at tt, 27 C: building the netlist and the extracted column"
	@signoff sim signoff/dingo_bank.toml macro_fast --corner tt --at temp=27 -j 1 --out $(MARCH) & pid=$$!; \
	shown=""; \
	while kill -0 $$pid 2>/dev/null; do \
		sleep 10; \
		line=$$(grep -h "^simulated" $(MARCH)/spec/macro_fast/*/run.log 2>/dev/null | tail -n 1); \
		if [ -n "$$line" ] && [ "$$line" != "$$shown" ]; then echo "macro_fast at tt, 27 C: $$line"; shown=$$line; fi; \
	done; \
	wait $$pid

clean:
	rm -rf $(BUILD) build/gds build/flow

.PHONY: cell-sizing crossings model-march

# Bitcell sweeps against cell ratio and pull-up ratio, into doc/cell_sizing.md and its plots
cell-sizing:
	python3 -m dingo.cell_sizing

# Each block's shortest bench at the crossings of the specification's ranges, into
# doc/crossings.md. Run by hand, not in CI.
crossings: all
	python3 -m dingo.crossings

# Marches of the real-number model at every corner from -40 to 125 C, on a copy of the working
# tree, into doc/model_march.md and doc/model_access.png. Run by hand, not in CI (about 45
# CPU-minutes, up to 6 jobs).
model-march: all
	python3 -m dingo.model_march
