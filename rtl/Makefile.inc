IVERILOG ?= iverilog
CTRL_SRC ?= rtl/lipreg_ctrl.sv
CTRL_VVP ?= build/rtl/lipreg_ctrl.vvp

.PHONY: ctrl-vvp
ctrl-vvp: $(CTRL_VVP)

# d_cosim loads the top module of this image, so it is built from the
# controller alone with no testbench in it.
$(CTRL_VVP): $(CTRL_SRC)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $<
