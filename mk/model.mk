MODEL_DIR := build/model
MODEL_SRC := model/mr_osc.sv model/mr_osc_sweep.sv

.PHONY: model

# A warning from iverilog fails the build as an error would.
model: $(MODEL_DIR)/mr_osc_sweep.vvp

$(MODEL_DIR)/mr_osc_sweep.vvp: $(MODEL_SRC) mk/model.mk
	mkdir -p $(MODEL_DIR)
	iverilog -g2012 -Wall -s mr_osc_sweep -o $@ $(MODEL_SRC) > $(MODEL_DIR)/iverilog.log 2>&1 \
	  || { cat $(MODEL_DIR)/iverilog.log; rm -f $@; exit 1; }
	if [ -s $(MODEL_DIR)/iverilog.log ]; then cat $(MODEL_DIR)/iverilog.log; rm -f $@; exit 1; fi
