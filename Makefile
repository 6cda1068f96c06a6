# ======================================================================
# Makefile  Bentar build, typical conversion and CI run
# ======================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)

COSIM   := build/cosim/sar_cosim.so
RTL     := rtl/sar_cosim.v rtl/sar_logic.sv

.PHONY: all cosim array convert test pytest signoff clean

all: cosim array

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

spice/cdac_array.spice: spice/cdac_array.py
	$(PYTHON) spice/cdac_array.py

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

convert: all
	$(SIGNOFF) sim signoff/bentar.toml conversion --corner tt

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
