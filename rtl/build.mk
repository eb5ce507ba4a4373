RTL_SOURCES := rtl/sequencer.sv rtl/sequencer_cosim.sv
RTL_BUILD := build/rtl
RTL_WORK := $(RTL_BUILD)/vlnggen
RTL_COSIM := $(RTL_BUILD)/sequencer_cosim.so

# outputs.h as the bench-side port order expects it
define RTL_COSIM_OUTPUTS
VL_DATA(,out_control,21,0)
VL_DATA(,out_word_high,31,0)
VL_DATA(,out_word_low,31,0)
endef
export RTL_COSIM_OUTPUTS

.PHONY: rtl
rtl: $(RTL_COSIM)

# vlnggen exits with 0 even when Verilator or g++ fails, and it names its
# output .so when the sources end in .sv, so the result is checked and renamed
# here. the compiler flags are cleared to keep the build to Verilator's own
# -Os and off -march=native.
$(RTL_COSIM): $(RTL_SOURCES) rtl/build.mk
	rm -rf $(RTL_WORK) $@
	mkdir -p $(RTL_WORK)
	cd $(RTL_WORK) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
	    -u CXXFLAGS -u CFLAGS -u CPPFLAGS -u LDFLAGS \
	    ngspice vlnggen -- --top-module sequencer_cosim -Wall \
	    --x-assign 0 --x-initial 0 $(abspath $(RTL_SOURCES)) \
	    > vlnggen.log 2>&1 \
	    || { tail -n 40 vlnggen.log; echo "rtl: vlnggen failed, see $(RTL_WORK)/vlnggen.log"; exit 1; }
	@test -f $(RTL_WORK)/.so \
	    || { tail -n 40 $(RTL_WORK)/vlnggen.log; echo "rtl: vlnggen made no shared library, see $(RTL_WORK)/vlnggen.log"; exit 1; }
	@printf '%s\n' "$$RTL_COSIM_OUTPUTS" > $(RTL_WORK)/outputs.expected
	@grep -v '^/\*' $(RTL_WORK)/_obj_dir/outputs.h | diff $(RTL_WORK)/outputs.expected - \
	    || { echo "rtl: d_cosim output order differs from benches/sequencer.inc"; exit 1; }
	@grep -qx 'VL_DATA(8,in,2,0)' $(RTL_WORK)/_obj_dir/inputs.h \
	    || { echo "rtl: d_cosim input vector differs from benches/sequencer.inc"; exit 1; }
	mv $(RTL_WORK)/.so $@

# real-number model of the macro with the model bench's top, one binary that reads its corner as plusargs
MODEL_SOURCES := rtl/maaload_model.sv rtl/sequencer.sv benches/model_tb.sv
MODEL_BUILD := $(RTL_BUILD)/model
MODEL_BENCH := $(MODEL_BUILD)/model_tb

.PHONY: model
rtl: $(MODEL_BENCH)
model: $(MODEL_BENCH)

# the model waits in phases of real length, which Verilator's ZERODLY lint flags
$(MODEL_BENCH): $(MODEL_SOURCES) rtl/build.mk
	rm -rf $(MODEL_BUILD)
	mkdir -p $(MODEL_BUILD)
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u CXXFLAGS -u CFLAGS -u CPPFLAGS -u LDFLAGS \
	    verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-ZERODLY --top-module model_tb \
	    --Mdir $(MODEL_BUILD)/obj -o $(abspath $@) $(abspath $(MODEL_SOURCES)) \
	    > $(MODEL_BUILD)/verilator.log 2>&1 \
	    || { tail -n 40 $(MODEL_BUILD)/verilator.log; echo "rtl: the model did not build, see $(MODEL_BUILD)/verilator.log"; exit 1; }
	@test -x $@ || { echo "rtl: Verilator made no model binary"; exit 1; }
