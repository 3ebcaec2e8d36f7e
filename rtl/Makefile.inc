# ----------------------------------------------------------------------------
# Makefile.inc  logic builds and benches
# ----------------------------------------------------------------------------

IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
RTL_BUILD ?= build/rtl

.PHONY: rtl rtl-test rtl-lint duty-sar-test duty-sar-lint logic reset pll-ctrl-reset-test pll-ctrl-lint

rtl: $(RTL_BUILD)/duty_sar.vvp
rtl-test: duty-sar-test pll-ctrl-reset-test
rtl-lint: duty-sar-lint pll-ctrl-lint

$(RTL_BUILD):
	mkdir -p $@

# duty SAR for d_cosim
$(RTL_BUILD)/duty_sar.vvp: rtl/duty_sar_cosim_top.sv rtl/duty_sar.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s duty_sar_cosim_top -o $@ $^

# duty SAR bench
$(RTL_BUILD)/tb_duty_sar.vvp: rtl/tb_duty_sar.sv rtl/duty_sar.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_duty_sar -o $@ $^

# A bench that stops before its closing line fails like one that reports a
# failed case.
duty-sar-test: $(RTL_BUILD)/tb_duty_sar.vvp
	$(VVP) -n $< > $(RTL_BUILD)/tb_duty_sar.log; status=$$?; \
	cat $(RTL_BUILD)/tb_duty_sar.log; \
	test $$status -eq 0 && grep -q '^[0-9]* passed, 0 failed$$' $(RTL_BUILD)/tb_duty_sar.log

duty-sar-lint:
	$(VERILATOR) --lint-only -Wall --top-module duty_sar_cosim_top rtl/duty_sar_cosim_top.sv rtl/duty_sar.sv
	$(VERILATOR) --lint-only -Wall --timing --top-module tb_duty_sar rtl/tb_duty_sar.sv rtl/duty_sar.sv

# control logic benches
logic:
	$(PYTHON) benches/logic.py --folder build/logic

reset:
	$(PYTHON) benches/reset.py --folder build/reset

pll-ctrl-reset-test:
	$(PYTHON) benches/reset.py --folder build/reset | tee $(RTL_BUILD)/reset.log
	grep -q '^unknown_outputs = 0$$' $(RTL_BUILD)/reset.log

# Yosys's abc hangs under a long TMPDIR, so it gets a short one in the build.
pll-ctrl-lint:
	$(VERILATOR) --lint-only -Wall --top-module pll_ctrl rtl/pll_ctrl.sv rtl/duty_sar.sv
	mkdir -p build/tmp
	TMPDIR=build/tmp yosys -q -p "read_slang rtl/pll_ctrl.sv rtl/duty_sar.sv; synth -top pll_ctrl"
