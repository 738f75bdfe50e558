# whirladc build targets

RTL_SEQ    := rtl/whirladc_seq.sv
RTL_COSIM  := rtl/whirladc_seq_cosim.sv
COSIM_DIR  := build/cosim
COSIM_LIB  := $(COSIM_DIR)/whirladc_seq_cosim.so
SEQ_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all test unit stair held dies review crossings cosim dacarray dac-match seq-tb seq-synth seq-flow layout kit-rules model yield plots datasheet clean

# Packages that the model and plots import, where .ci/run or `make plots` installs them
export PYTHONPATH := $(CURDIR)/build/pylib$(if $(PYTHONPATH),:$(PYTHONPATH))

CONFIG := signoff/whirladc.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: cosim

# Run every test: the unit tests, the kit rules on the drawn cells, then every sign-off
# configuration whole. A failed configuration doesn't stop the next one, but fails the target.
test: unit cosim layout kit-rules
	status=0; for config in $(CONFIGS); do \
	    echo "test: signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

unit:
	python3 -m unittest discover -s tests -v

# Convert the ten-step staircase at typical and print the codes
stair: cosim
	signoff sim $(CONFIG) conv_stair --corner typical --samples 0

# Convert the held-out staircase at slow on the two dies where it first stopped
held: cosim
	signoff sim $(CONFIG) conv_held --corner slow --samples 2 --seed 11 -j 2 --out build/held_slow

# Convert the staircase at slow on six fresh mismatch dies, two for each seed. Each seed's run
# also converts the die without mismatch again.
DIE_SEEDS ?= 21 22 23
dies: cosim
	for seed in $(DIE_SEEDS); do \
	    signoff sim $(CONFIG) conv_stair --corner slow --samples 2 --seed $$seed -j 2 \
	        --out build/dies_$$seed || exit 1; \
	done

# Run the design review's benches at their corners
review: cosim
	signoff sim $(CONFIG) dac_weights --corner typical
	signoff sim $(CONFIG) dac_match --corner typical --samples 0
	signoff sim $(CONFIG) dac_match --corner slow --samples 0
	signoff sim $(CONFIG) sampctl_edges --corner slow
	signoff sim $(CONFIG) sampctl_edges --corner fast
	signoff sim $(CONFIG) tcmp_noise --corner typical

# Run each block's shortest bench at the crossings of the ranges, outside CI
crossings: cosim
	python3 tools/crossings.py 4

# Run the converter model and its agreement with the staircase at one corner (CORNER=typical)
CORNER ?= typical
model: cosim
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model_$(CORNER)
	signoff sim $(CONFIG) agree --corner $(CORNER) --out build/agree_$(CORNER)

# Run the model's Monte Carlo yield, 1,000 dies, at the corner with the lowest SNDR
YIELD_CORNER ?= fast
yield:
	signoff sim $(CONFIG) model_yield --corner $(YIELD_CORNER) --out build/yield

# Draw the datasheet's plots and write its results table from the last sign-off run and the
# model; RUN names that run in the datasheet
RUN ?= the sign-off run in build/signoff/whirladc
plots:
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q --target build/pylib matplotlib
	python3 tools/plots.py build/signoff/whirladc doc

datasheet: plots
	python3 tools/datasheet_table.py signoff/whirladc.toml build/signoff/whirladc "$(RUN)"

# Regenerate the capacitor array and the DAC bench from their generators
dacarray:
	python3 tools/gen_dacarray.py

dac-match:
	python3 tools/gen_dac_match.py

# Draw the comparator leaves into build/gds
layout:
	$(PYTHON_EXE) layout/comparators.py

cosim: $(COSIM_LIB)

# vlnggen takes its library's name from a .v argument and passes no options of its own past
# ngspice, so a generated .v file pulls in the sources. The port order that d_cosim sees is
# read back from the generated header, because Verilator groups ports by width.
$(COSIM_LIB): $(RTL_SEQ) $(RTL_COSIM)
	@echo "cosim: building $@ with ngspice vlnggen"
	rm -rf $(COSIM_DIR)/whirladc_seq_cosim_obj_dir $@
	mkdir -p $(COSIM_DIR)
	printf '`include "%s"\n' $(abspath $(RTL_SEQ)) $(abspath $(RTL_COSIM)) > $(COSIM_DIR)/whirladc_seq_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen whirladc_seq_cosim.v > vlnggen.log 2>&1
	test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	printf '%s\n' 'VL_DATA(8,inputs,4,0)' > $(COSIM_DIR)/expected_inputs.h
	printf '%s\n' 'VL_DATA(,outputs_control,25,0)' 'VL_DATA(,outputs_result,26,0)' > $(COSIM_DIR)/expected_outputs.h
	grep -v '^/\*' $(COSIM_DIR)/whirladc_seq_cosim_obj_dir/inputs.h | diff - $(COSIM_DIR)/expected_inputs.h
	grep -v '^/\*' $(COSIM_DIR)/whirladc_seq_cosim_obj_dir/outputs.h | diff - $(COSIM_DIR)/expected_outputs.h
	@echo "cosim: $@ ready"

# Run the logic bench and the reset test, as signoff does
seq-tb: $(RTL_SEQ) tests/seq/seq_tb.sv tests/seq/seq_reset_tb.sv
	SIGNOFF_DIR=build/seq_bench bash benches/seq_tb.sh

# Take the sequencer through the stock OpenROAD flow, as signoff does
seq-flow: $(RTL_SEQ)
	SIGNOFF_DIR=build/seq_flow bash benches/seq_flow.sh

# Map onto the kit's typical Liberty to show that the RTL synthesises
seq-synth: $(RTL_SEQ)
	@echo "seq-synth: mapping onto sg13g2_stdcell"
	mkdir -p build/seq_synth
	yosys -q -l build/seq_synth/yosys.log -p "read_liberty -lib $(SEQ_LIBERTY); read_slang $(RTL_SEQ); \
	    synth -top whirladc_seq -flatten; \
	    dfflibmap -liberty $(SEQ_LIBERTY); \
	    abc -liberty $(SEQ_LIBERTY); opt_clean; \
	    check -assert; \
	    stat -liberty $(SEQ_LIBERTY); \
	    write_verilog -noattr build/seq_synth/whirladc_seq.v"
	awk '/Printing statistics/ { text = "" } { text = text $$0 "\n" } END { printf "%s", text }' \
	    build/seq_synth/yosys.log | grep -E 'cells|sg13g2_|area'

# Measure LU.b and the wide-metal spacing on the drawn cells
kit-rules:
	@ls build/gds/*.gds > /dev/null 2>&1 || { echo "kit-rules: no GDS in build/gds"; exit 1; }
	python3 tools/kit_rules.py build/gds/*.gds

clean:
	rm -rf build/cosim build/seq_bench build/seq_synth
