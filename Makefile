# bugosc: build everything from source, then test and sign off.
#   make        the Verilated qualifier for ngspice's d_cosim, the generated core netlist, its GDS,
#               the qualifier hardened by the stock OpenROAD flow (build/flow)
#   make test   the measurement code's tests, then `signoff run` on each configuration in signoff/,
#               then the pending list (printed whatever the verdicts; the exit status is the worst)
PYTHON ?= python3
PYTEST ?= $(PYTHON) -m pytest
# The layout scripts need klayout.db: the machine's $PYTHON_EXE has it.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff signoff-run pending clean
all: cosim ip/bugosc_core.spice build/gds/bugosc_core.gds flow

# The core netlist is typed out by its generator (committed beside it).
ip/bugosc_core.spice: tools/gen_core.py
	$(PYTHON) tools/gen_core.py $@.tmp && mv $@.tmp $@

# The drawn core: layout/core.py (klayout.db) draws every device of the core netlist.
build/gds/bugosc_core.gds: layout/core.py ip/bugosc_core.spice
	$(LAYOUT_PYTHON) layout/core.py ip/bugosc_core.spice $@

# The committed picture of the drawn core (make doc/layout.png).
doc/layout.png: build/gds/bugosc_core.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py $< $@

include rtl/cosim.mk
# The qualifier with every flop at 1 at time 0, for the power-on bench (adds itself to all).
include rtl/preset.mk
# The qualifier through the stock OpenROAD flow (flow/run.sh): make flow.
include flow/flow.mk
# The qualifier's self-checking bench around the model (Verilator) and its reset test (Icarus).
include rtl/bench.mk

test: all
	@st=0; \
	$(MAKE) --no-print-directory pytest || st=1; \
	$(MAKE) --no-print-directory signoff-run || st=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$st

pytest:
	$(PYTEST) -q tests

signoff: all
	@$(MAKE) --no-print-directory signoff-run

# signoff without remaking all: test has made it, and the flow (phony) would run again.
# SIGNOFF_JOBS runs at a time, half as many again as the machine's cores: signoff starts the runs
# in the order of the rows, so the project's own rows, whose whole-macro runs are among the
# longest, start last; with more runs than cores they start sooner and share the cores with the
# short ones, instead of running on alone at the end.
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) * 3 / 2 )))
signoff-run:
	@st=0; for c in $(CONFIGS); do echo "== signoff run $$c (-j $(SIGNOFF_JOBS))"; \
	  signoff run $$c -j $(SIGNOFF_JOBS) || st=1; done; exit $$st

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

# Each block's shortest bench once at the crossings of the ranges (signoff/sweeps/crossings.toml),
# nominal (no mismatch); too long for CI. Writes doc/crossings.md from signoff's own table.
CROSSINGS := ff_hot_lo,ss_lowrc_lo,ss_lowrc_hi,ff_highrc_lo,ff_highrc_hi,fs_27,sf_27
CROSS_BENCHES := coverage mirror_dc refstart jitter macro pd
JOBS ?= 8
.PHONY: crossings
crossings: all
	@st=0; signoff sim signoff/sweeps/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 -j $(JOBS) --out build/crossings > build/crossings.log 2>&1 || st=$$?; \
	{ echo "# bugosc at the crossings of the ranges"; echo; \
	  echo "Made by \`make crossings\` (commit $$(git rev-parse --short HEAD)): \`signoff sim"; \
	  echo "signoff/sweeps/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) --samples 0\`."; \
	  echo "Each bench ran once at each corner, nominal (no mismatch); the table is signoff's own"; \
	  echo "(build/crossings/spec/table.md), its Where column naming the corner of each figure."; \
	  echo "signoff sim exited with status $$st."; echo; \
	  cat build/crossings/spec/table.md; } > doc/crossings.md; \
	cat doc/crossings.md; exit $$st

# The jitter estimate against a transient of the ring with seeded noise currents at tt (500 periods
# or more, about 20 CPU-minutes), and the jitter over the supply and temperature box at each
# process corner (15 runs of the jitter bench); too long for CI. They write doc/jitter_crosscheck.md
# and doc/jitter_box.md.
.PHONY: jitter-xcheck sweep-jitter-box
jitter-xcheck: ip/bugosc_core.spice
	$(PYTHON) benches/jitter_xcheck.py

sweep-jitter-box: ip/bugosc_core.spice
	$(PYTHON) benches/jitter_box.py

# en's fall swept across a rising clk_ring edge (benches/enfall.sp, design review S1): one run
# an offset at tt, nominal; too long for CI. Writes doc/enfall.md: the command, each offset asked
# and as run (measured) with its glitch count, and the netlists as run (schematic or extracted).
ENFALL_OFFSETS := -3,-2.5,-2,-1.5,-1,-0.5,0,0.5,1,1.5,2,2.5,3
ENFALL_JOBS ?= 2
.PHONY: enfall
enfall: cosim
	@st=0; signoff sim signoff/sweeps/enfall.toml enfall --corner tt --samples 0 --at en_off=$(ENFALL_OFFSETS) \
	  -j $(ENFALL_JOBS) --out build/enfall > build/enfall.log 2>&1 || st=$$?; \
	{ echo "# bugosc: en falling across a clk_ring edge"; echo; \
	  echo "Made by \`make enfall\` (commit $$(git rev-parse --short HEAD)$$(git status --porcelain | grep -q . \
	    && echo ', with uncommitted changes')): \`signoff sim signoff/sweeps/enfall.toml"; \
	  echo "enfall --corner tt --samples 0 --at en_off=$(ENFALL_OFFSETS)\`."; \
	  echo "Each offset is one run of benches/enfall.sp at tt (nominal, no mismatch): the macro wakes,"; \
	  echo "runs, en falls en_off ns after a rising edge of the ungated ring clock (negative: before"; \
	  echo "it), and the macro wakes again; glitches counts clk_out pulses before clk_ok, runts and"; \
	  echo "pulses or gaps shorter than a third of the settled period over the whole record"; \
	  echo "(benches/enfall_post.py). The offset as run is measured at half the supply."; \
	  echo "Netlists as run: $$(cd build/enfall/netlists 2>/dev/null && ls *.spice | sed 's/\.spice$$//' | tr '\n' ' ')"; \
	  echo "signoff sim exited with status $$st."; echo; \
	  echo "| en_off asked (ns) | en_off as run (ns) | glitches | f_out (MHz) |"; echo "|---|---|---|---|"; \
	  for d in build/enfall/spec/enfall/*/; do \
	    if [ ! -f $$d/post.log ]; then echo "| $$d | error | error | error |"; continue; fi; \
	    awk -F' = ' -v d=$$d '$$1 == "en_off_set_ns" {a = $$2} $$1 == "en_off_ns" {r = $$2} \
	      $$1 == "glitches" {g = $$2} $$1 == "f_out_mhz" {f = $$2} \
	      END {if (a == "" || r == "" || g == "" || f == "") print "| " d " | error | error | error |"; \
	           else print "| " a " | " r " | " g " | " f " |"}' $$d/post.log; \
	  done | sort -t'|' -k2 -g; } > doc/enfall.md; \
	cat doc/enfall.md; \
	n=$$(grep -c '^| -\{0,1\}[0-9]' doc/enfall.md); \
	if grep -q "| error |" doc/enfall.md || [ $$n -ne $$(echo $(ENFALL_OFFSETS) | tr ',' '\n' | grep -c .) ]; then \
	  echo "enfall: a run gave no figures (or is missing): see build/enfall.log"; st=1; fi; exit $$st

clean:
	rm -rf build

# The datasheet's plots and figures from one signoff run (doc/plots.py, doc/datasheet_fill.py):
# by default the last `make test`; for another run,
# make datasheet DS_RUN=... DS_CORE=... DS_LABEL="..." (DS_ABSENT="--absent BENCH" for a bench it lacks).
DS_RUN ?= build/signoff/bugosc
DS_CORE ?= build/signoff/core
DS_LABEL ?= make test at commit $(shell git rev-parse --short HEAD)$(shell git status --porcelain | grep -q . && echo ', with uncommitted changes')
DS_ABSENT ?=
.PHONY: datasheet
datasheet: doc/plots.py doc/datasheet_fill.py doc/datasheet.md.in
	$(PYTHON) doc/plots.py $(DS_RUN) doc
	$(PYTHON) doc/datasheet_fill.py --run $(DS_RUN) --core $(DS_CORE) --label "$(DS_LABEL)" $(DS_ABSENT)
