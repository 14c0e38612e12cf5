# cal_ctrl.vvp is the d_cosim image that the cal benches load; test-cal_ctrl fails unless the
# testbench closes with "N passed, 0 failed"

IVERILOG ?= iverilog
VVP      ?= vvp
CAL_CTRL_RTL := rtl/cal_ctrl.sv
LOGIC_BENCHES := cal_ctrl_tb cal_ctrl_reset_tb
LOGIC_TIMEOUT ?= 600

build/cal_ctrl/cal_ctrl.vvp: rtl/cal_ctrl_cosim.v $(CAL_CTRL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s cal_ctrl_cosim -o $@ rtl/cal_ctrl_cosim.v $(CAL_CTRL_RTL)

# test-cal_ctrl keeps a folder of its own: make test runs it beside signoff's logic bench, which
# builds the testbenches afresh in build/cal_ctrl
build/cal_ctrl/test/cal_ctrl_tb.vvp: tb/cal_ctrl_tb.sv $(CAL_CTRL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s cal_ctrl_tb -o $@ tb/cal_ctrl_tb.sv $(CAL_CTRL_RTL)

.PHONY: test-cal_ctrl
test-cal_ctrl: build/cal_ctrl/test/cal_ctrl_tb.vvp build/cal_ctrl/cal_ctrl.vvp
	@$(VVP) -n build/cal_ctrl/test/cal_ctrl_tb.vvp > build/cal_ctrl/test/cal_ctrl_tb.log 2>&1; \
	  status=$$?; cat build/cal_ctrl/test/cal_ctrl_tb.log; \
	  tail -n 3 build/cal_ctrl/test/cal_ctrl_tb.log | grep -Eq '^[1-9][0-9]* passed, 0 failed$$' && [ $$status -eq 0 ]

# logic-bench prints failures = N over both testbenches, built afresh from the sources. A
# testbench that does not close with its tally line (a crash, a time-out, a failed build) counts
# as one failure more and makes the target exit non-zero, so a check that can't run never reads
# as none failed.
.PHONY: logic-bench
logic-bench:
	@mkdir -p build/cal_ctrl; total=0; status=0; \
	for bench in $(LOGIC_BENCHES); do \
	  log=build/cal_ctrl/$$bench.log; rm -f $$log; \
	  $(IVERILOG) -g2012 -s $$bench -o build/cal_ctrl/$$bench.vvp tb/$$bench.sv $(CAL_CTRL_RTL) > $$log 2>&1 && \
	    timeout $(LOGIC_TIMEOUT) $(VVP) -n build/cal_ctrl/$$bench.vvp >> $$log 2>&1; code=$$?; \
	  grep '^FAIL' $$log | head -n 20; \
	  failed=$$(tail -n 3 $$log | sed -nE 's/^[1-9][0-9]* passed, ([0-9]+) failed$$/\1/p'); \
	  if [ -z "$$failed" ] || { [ $$code -ne 0 ] && [ $$failed -eq 0 ]; }; then \
	    echo "$$bench: no tally, exit status $$code (see $$log)"; failed=1; status=1; \
	  else \
	    echo "$$bench: $$(tail -n 3 $$log | grep -E '^[0-9]+ passed, [0-9]+ failed$$')"; \
	  fi; \
	  total=$$((total + failed)); \
	done; \
	echo "failures = $$total"; exit $$status
