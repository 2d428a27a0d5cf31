LOGIC_SOURCES := rtl/cal_sar_cosim.sv rtl/cal_sar.sv rtl/clock_stop.sv rtl/clock_gate.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/cal_sar.so

# keep the including makefile's default goal
logic_default_goal := $(.DEFAULT_GOAL)

.PHONY: cosim lint-logic

cosim: $(COSIM_LIB)

# vlnggen names its outputs after a .v source and leaves the name empty for
# .sv sources (.so and _obj_dir), so the library is renamed here
$(COSIM_LIB): $(LOGIC_SOURCES) rtl/logic.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- -Wall --top-module cal_sar_cosim \
		$(addprefix $(CURDIR)/,$(LOGIC_SOURCES)) > vlnggen.log 2>&1
	test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@

lint-logic:
	verilator --lint-only -Wall --top-module cal_sar_cosim $(LOGIC_SOURCES)
	iverilog -g2012 -o /dev/null $(LOGIC_SOURCES)

.DEFAULT_GOAL := $(logic_default_goal)
