# bugosc: build everything from source, then test and sign off.
#   make        the Verilated qualifier for ngspice's d_cosim, the generated core netlist
#   make test   the measurement code's tests, then `signoff run` on each configuration in signoff/,
#               then the pending list (printed whatever the verdicts; the exit status is the worst)
PYTHON ?= python3
PYTEST ?= $(PYTHON) -m pytest
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff pending clean
all: cosim ip/bugosc_core.spice

# The core netlist is typed out by its generator (committed beside it).
ip/bugosc_core.spice: tools/gen_core.py
	$(PYTHON) tools/gen_core.py $@.tmp && mv $@.tmp $@

include rtl/cosim.mk

test: all
	@st=0; \
	$(MAKE) --no-print-directory pytest || st=1; \
	$(MAKE) --no-print-directory signoff || st=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$st

pytest:
	$(PYTEST) -q tests

signoff: all
	@st=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || st=1; done; exit $$st

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

clean:
	rm -rf build
