SEQ_DIR      := build/seq
SEQ_RTL      := rtl/mr_seq.sv
SEQ_COSIM    := rtl/mr_seq_cosim.sv
SEQ_PDK_ROOT ?= $(if $(PDK_ROOT),$(PDK_ROOT),/opt/pdk)
SEQ_LIB_TT   := $(SEQ_PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_DONT_USE := -dont_use *lpflow* -dont_use *probe*

.PHONY: seq seq-power seq-clean

# D_COSIM LIBRARY
# vlnggen names its output after the first source ending in .v, so with .sv
# sources it writes .so and _obj_dir, which are renamed here.
seq: $(SEQ_DIR)/mr_seq.so

$(SEQ_DIR)/mr_seq.so: $(SEQ_COSIM) $(SEQ_RTL) mk/seq.mk
	rm -rf $(SEQ_DIR)/vlnggen
	mkdir -p $(SEQ_DIR)/vlnggen
	cd $(SEQ_DIR)/vlnggen && ngspice vlnggen -- --top-module mr_seq_cosim \
	  $(abspath $(SEQ_COSIM)) $(abspath $(SEQ_RTL)) < /dev/null > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $(SEQ_DIR)/vlnggen/.so || { cat $(SEQ_DIR)/vlnggen/vlnggen.log; exit 1; }
	mv -f $(SEQ_DIR)/vlnggen/.so $@

# POWER FIGURES
$(SEQ_DIR)/mr_seq_synth.v: $(SEQ_RTL) mk/seq.mk
	mkdir -p $(SEQ_DIR)
	TMPDIR=/tmp yosys -l $(SEQ_DIR)/synth.log -p "read_slang $(SEQ_RTL); \
	  synth -top mr_seq; \
	  dfflibmap $(SEQ_DONT_USE) -liberty $(SEQ_LIB_TT); \
	  abc $(SEQ_DONT_USE) -liberty $(SEQ_LIB_TT); \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean -purge; \
	  stat -liberty $(SEQ_LIB_TT); \
	  write_verilog -noattr $@" > /dev/null \
	  || { tail -n 30 $(SEQ_DIR)/synth.log; exit 1; }

seq-power: $(SEQ_DIR)/mr_seq_synth.v rtl/seq_power.tcl
	@PDK_ROOT=$(SEQ_PDK_ROOT) sta -no_init -no_splash -exit rtl/seq_power.tcl

seq-clean:
	rm -rf $(SEQ_DIR)
