# rtl/preset.mk: the qualifier with every flop at 1 at time 0, a second Verilated library for
# ngspice's d_cosim, used by the power-on bench alone (included by the Makefile; part of `make`).
#   make preset   builds build/cosim/bugosc_qual_cosim_ones.so from rtl/bugosc_qual_cosim_ones.sv
#                 (the preset), rtl/bugosc_qual_cosim.sv and rtl/bugosc_qual.sv, as rtl/cosim.mk
#                 builds the product library (ngspice vlnggen, Verilator -Wall), in a folder of its
#                 own.  It first checks that every flop of rtl/bugosc_qual.sv (each name assigned
#                 with <= there) is preset in the wrapper; Verilator fails on a preset of a flop
#                 that the RTL no longer has.  So the wrapper follows the RTL or the build stops.
# Decks load it in place of the product library, under the model name the top uses:
#   .model bugosc_qual_cosim d_cosim simulation="<path>/build/cosim/bugosc_qual_cosim_ones.so" ...
# Hand-written.

NGSPICE ?= ngspice
PRESET_DIR := build/cosim/vlnggen_ones
PRESET_LIB := build/cosim/bugosc_qual_cosim_ones.so
PRESET_SRC := rtl/bugosc_qual_cosim_ones.sv rtl/bugosc_qual_cosim.sv rtl/bugosc_qual.sv
# -Wall: any Verilator lint warning stops the build.
PRESET_VFLAGS := -Wall --top-module bugosc_qual_cosim_ones

.PHONY: preset preset-clean
all: preset
preset: $(PRESET_LIB)

# Built in a fresh folder (vlnggen refuses to run beside stale generated headers; it names its
# output after the first *.v argument only, so with *.sv sources it writes ".so": the one library
# it made is copied).  The user's compiler flags are dropped so that no -march=native reaches it.
$(PRESET_LIB): $(PRESET_SRC) rtl/preset.mk
	@set -e; flops=$$(sed -n 's/^[[:space:]]*\([A-Za-z_][A-Za-z0-9_]*\)[[:space:]]*\(\[[^]]*\]\)\{0,1\}[[:space:]]*<=.*/\1/p' \
	    rtl/bugosc_qual.sv | sort -u); \
	  if [ -z "$$flops" ]; then echo "preset: no flop found in rtl/bugosc_qual.sv"; exit 1; fi; \
	  missing=""; for f in $$flops; do \
	    grep -Eq "^[[:space:]]*u_cosim\.u_qual\.$$f[[:space:]]*=" rtl/bugosc_qual_cosim_ones.sv \
	      || missing="$$missing $$f"; done; \
	  if [ -n "$$missing" ]; then \
	    echo "preset: flops of rtl/bugosc_qual.sv not preset in rtl/bugosc_qual_cosim_ones.sv:$$missing"; \
	    exit 1; fi; \
	  echo "preset: every flop at 1:" $$flops
	rm -rf $(PRESET_DIR)
	mkdir -p $(PRESET_DIR)
	cd $(PRESET_DIR) && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS \
	  $(NGSPICE) vlnggen -- $(PRESET_VFLAGS) $(abspath $(PRESET_SRC)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@set -e; libs=$$(find $(PRESET_DIR) -maxdepth 1 -name '*.so'); \
	  if [ $$(echo "$$libs" | grep -c .) -ne 1 ]; then \
	    cat $(PRESET_DIR)/vlnggen.log; echo "vlnggen made no single library: $$libs"; exit 1; fi; \
	  cp "$$libs" $@.tmp && mv $@.tmp $@
	@echo "built $@"

preset-clean:
	rm -rf $(PRESET_DIR) $(PRESET_LIB)
