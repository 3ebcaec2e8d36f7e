# ----------------------------------------------------------------------------
# Makefile.inc  logic builds and benches
# ----------------------------------------------------------------------------

IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
RTL_BUILD ?= build/rtl

.PHONY: rtl rtl-test rtl-lint duty-sar-test duty-sar-lint

rtl: $(RTL_BUILD)/duty_sar.vvp
rtl-test: duty-sar-test
rtl-lint: duty-sar-lint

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
