# ======================================================================
# Makefile  Bentar build, typical conversion and CI run
# ======================================================================

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)

COSIM   := build/cosim/sar_cosim.so
RTL     := rtl/sar_cosim.v rtl/sar_logic.sv

.PHONY: all cosim array layout convert crossings test pytest signoff clean

all: cosim array layout

# ----------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------

# vlnggen names the library after the first .v argument, so the wrapper
# comes first.
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $@

# ----------------------------------------------------------------------
# Generated netlists
# ----------------------------------------------------------------------

array: spice/cdac_array.spice

spice/cdac_array.spice: spice/cdac_array.py bentar/array.py
	$(PYTHON) spice/cdac_array.py

# ----------------------------------------------------------------------
# Drawn array
# ----------------------------------------------------------------------

# Always drawn afresh: it takes a second, and a planted layout fault
# patches the script in a copy whose GDS may look newer.
layout:
	$(KLAYOUT_PYTHON) layout/cdac_array.py --output build/gds/cdac_array.gds

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

convert: all
	$(SIGNOFF) sim signoff/bentar.toml conversion --corner tt

# Each block's shortest bench once at every crossing, outside CI; the
# split-supply cases also run the conversion
CROSSING_BENCHES := switch drivers comparator kickback
SPLIT_BENCHES    := conversion
CROSSING_LINES   := $(subst $() ,|,$(strip $(CROSSING_BENCHES) $(SPLIT_BENCHES)))

crossings: all
	@mkdir -p build/crossings
	@grep -v '^#' crossings/cases.txt | while read -r name flags; do \
	  benches="$(CROSSING_BENCHES)"; \
	  case $$name in avdd_*) benches="$$benches $(SPLIT_BENCHES)";; esac; \
	  for bench in $$benches; do \
	    echo "$(SIGNOFF) sim crossings/bentar_crossings.toml $$bench $$flags --out build/crossings/$$name.$$bench"; \
	  done; \
	done > build/crossings/commands.txt
	@xargs -P $(JOBS) -I {} sh -c '{} > "$${1##* }.log" 2>&1 || echo "failed: {}"' sh {} < build/crossings/commands.txt
	@for log in build/crossings/*.log; do \
	  echo "== $$log"; grep -E '^($(CROSSING_LINES)) |rror' $$log; \
	done | tee build/crossings/summary.txt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

test: pytest signoff

clean:
	rm -rf build

# ----------------------------------------------------------------------
# Logic layout
# ----------------------------------------------------------------------

.PHONY: flow

flow:
	$(PYTHON) flow/run_flow.py

# ----------------------------------------------------------------------
# Logic benches in Icarus
# ----------------------------------------------------------------------

.PHONY: logic

logic:
	$(PYTHON) tb/run_logic.py
