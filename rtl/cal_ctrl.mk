# cal_ctrl.vvp is the d_cosim image that the cal benches load; test-cal_ctrl fails unless the
# testbench closes with "N passed, 0 failed"

IVERILOG ?= iverilog
VVP      ?= vvp
CAL_CTRL_RTL := rtl/cal_ctrl.sv

build/cal_ctrl/cal_ctrl.vvp: rtl/cal_ctrl_cosim.v $(CAL_CTRL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s cal_ctrl_cosim -o $@ rtl/cal_ctrl_cosim.v $(CAL_CTRL_RTL)

build/cal_ctrl/cal_ctrl_tb.vvp: tb/cal_ctrl_tb.sv $(CAL_CTRL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s cal_ctrl_tb -o $@ tb/cal_ctrl_tb.sv $(CAL_CTRL_RTL)

.PHONY: test-cal_ctrl
test-cal_ctrl: build/cal_ctrl/cal_ctrl_tb.vvp build/cal_ctrl/cal_ctrl.vvp
	@$(VVP) -n build/cal_ctrl/cal_ctrl_tb.vvp > build/cal_ctrl/cal_ctrl_tb.log 2>&1; \
	  status=$$?; cat build/cal_ctrl/cal_ctrl_tb.log; \
	  tail -n 3 build/cal_ctrl/cal_ctrl_tb.log | grep -Eq '^[1-9][0-9]* passed, 0 failed$$' && [ $$status -eq 0 ]
