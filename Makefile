# d_cosim library of the sequencer, built by ngspice's vlnggen script around Verilator

RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv
BUILD := build/rtl

.PHONY: all test clean
all: $(BUILD)/sequencer.so

# vlnggen takes its output name from a .v source only, so the .sv sources come out as a bare
# ".so" beside "_obj_dir". It also exits with status 0 when Verilator fails, so the move is the
# check that the library was built.
$(BUILD)/sequencer.so: $(RTL)
	rm -rf $(BUILD)/.so $(BUILD)/_obj_dir $@
	mkdir -p $(BUILD)
	cd $(BUILD) && ngspice vlnggen -- --top-module sequencer_cosim $(addprefix $(CURDIR)/,$(RTL))
	mv $(BUILD)/.so $@

# The project's tests: the Python searches' unit tests, then the whole sign-off
test: all
	python3 -m pytest -q
	signoff run signoff/dingo_bank.toml -j 6

clean:
	rm -rf $(BUILD)
