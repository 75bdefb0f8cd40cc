# rtl/cosim.mk: the Verilated qualifier for ngspice's d_cosim code model (included by the Makefile).
#   make cosim   builds build/cosim/bugosc_qual_cosim.so from rtl/bugosc_qual_cosim.sv and
#                rtl/bugosc_qual.sv with ngspice's own script:
#                  cd build/cosim/vlnggen && ngspice vlnggen -- -Wall --top-module bugosc_qual_cosim \
#                      <abs>/rtl/bugosc_qual_cosim.sv <abs>/rtl/bugosc_qual.sv
#                vlnggen runs Verilator, compiles with ngspice's verilator_shim.cpp (g++ -fpic -Os,
#                never -march=native) and links the shared library.  It names its output after the
#                first *.v argument only, so with *.sv sources it writes ".so"; the rule copies the
#                one library it made to bugosc_qual_cosim.so.
# Decks load it with (vector MSB first in the brackets, see rtl/bugosc_qual_cosim.sv):
#   .model qual_model d_cosim simulation="<path>/build/cosim/bugosc_qual_cosim.so" delay=...
#   aqual [clk_ring cnt_clk bias_ok en_b] [gate_en clk_ok pd cnt_en filt] qual_model
# Hand-written.

NGSPICE ?= ngspice
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/bugosc_qual_cosim.so
COSIM_SRC := rtl/bugosc_qual_cosim.sv rtl/bugosc_qual.sv
# -Wall: any Verilator lint warning stops the build.
COSIM_VFLAGS := -Wall --top-module bugosc_qual_cosim

.PHONY: cosim cosim-clean
cosim: $(COSIM_LIB)

# Built in a fresh folder (vlnggen refuses to run beside stale generated headers).  The user's
# compiler flags are dropped so that no -march=native reaches the build.
$(COSIM_LIB): $(COSIM_SRC) rtl/cosim.mk
	rm -rf $(COSIM_DIR)/vlnggen
	mkdir -p $(COSIM_DIR)/vlnggen
	cd $(COSIM_DIR)/vlnggen && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS \
	  $(NGSPICE) vlnggen -- $(COSIM_VFLAGS) $(abspath $(COSIM_SRC)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@set -e; libs=$$(find $(COSIM_DIR)/vlnggen -maxdepth 1 -name '*.so'); \
	  if [ $$(echo "$$libs" | grep -c .) -ne 1 ]; then \
	    cat $(COSIM_DIR)/vlnggen/vlnggen.log; echo "vlnggen made no single library: $$libs"; exit 1; fi; \
	  cp "$$libs" $@.tmp && mv $@.tmp $@
	@echo "built $@"

cosim-clean:
	rm -rf $(COSIM_DIR)
