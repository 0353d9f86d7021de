# Logic bench, synthesis check and d_cosim tops

LOGIC_RTL := rtl/cal_ctrl.sv rtl/clock_gate.sv
LOGIC_IVERILOG := iverilog -g2012 -Wall -Wno-timescale
COSIM_TOPS := build/cosim/convert_top.vvp build/cosim/calibrate_top.vvp build/cosim/conv_cal_top.vvp

.PHONY: logic-bench logic-synth cosim cosim-test

logic-bench:
	python3 tests/logic/run_logic.py

# The clock gate must be the only latch. The statistics go to a file and are printed from it:
# reopening /dev/stdout would truncate a log that CI writes to.
logic-synth:
	@mkdir -p build/logic
	yosys -q -p "read_slang $(LOGIC_RTL); synth -top cal_ctrl; select -assert-count 1 t:\$$_DLATCH*; tee -q -o build/logic/stat.txt stat"
	cat build/logic/stat.txt

cosim: $(COSIM_TOPS)

# List the top first so the controller takes its timescale
build/cosim/convert_top.vvp: benches/verilog/convert_top.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -o $@ $< $(LOGIC_RTL)

build/cosim/calibrate_top.vvp: benches/verilog/calibrate_top.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -o $@ $< $(LOGIC_RTL)

build/cosim/conv_cal_top.vvp: benches/verilog/conv_cal_top.sv
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -o $@ $<

cosim-test: cosim
	python3 tests/cosim/run_cosim.py
