# ======================================================================
# Makefile  Bentar build, typical conversion and CI run
# ======================================================================

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)

COSIM   := build/cosim/sar_cosim.so
RTL     := rtl/sar_cosim.v rtl/sar_logic.sv

.PHONY: all cosim array layout convert crossings startup-orders sine-record narrow-droop signoff-bootstrapped \
        test pytest signoff clean flow logic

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

# Start-up in both supply orders at the extreme corners, for both builds,
# outside CI (CI runs DVDD first at tt)
STARTUP_CONFIGS := bentar bentar_bootstrapped

startup-orders: all
	@mkdir -p build/startup
	@for config in $(STARTUP_CONFIGS); do \
	  for corner in tt ss_cold ff_hot; do \
	    for first in 0 1; do \
	      echo "$(SIGNOFF) sim signoff/$$config.toml startup --corner $$corner --at dvdd_first=$$first --out build/startup/$$config.$$corner.dvdd_first_$$first"; \
	    done; \
	  done; \
	done > build/startup/commands.txt
	@xargs -P $(JOBS) -I {} sh -c '{} > "$${1##* }.log" 2>&1 || echo "failed: {}"' sh {} < build/startup/commands.txt
	@for log in build/startup/*.log; do \
	  echo "== $$log"; grep -E '^startup |rror' $$log; \
	done | tee build/startup/summary.txt

# The coherent 128-point sine on transistors, eight shards of sixteen
# conversions side by side, for both builds, outside CI
RECORD_BUILDS  := transmission_gate bootstrapped
RECORD_CORNERS := ss_cold tt

sine-record: all
	@status=0; for build in $(RECORD_BUILDS); do \
	  for corner in $(RECORD_CORNERS); do \
	    $(PYTHON) records/sine_record.py --build $$build --corner $$corner --jobs $(JOBS) || status=1; \
	  done; \
	done; exit $$status

# Quiet-mode droop of each switch with its sampling devices split into
# fingers of the kit model's narrower bin, at ff_hot, outside CI. The
# narrow-finger fault patches serve, applied to copies.
narrow-droop: all
	@rm -rf build/narrow && mkdir -p build/narrow
	patch -s -o build/narrow/transmission_gate.spice spice/sample_switch.spice tests/faults/gate_narrow_fingers.patch
	patch -s -o build/narrow/bootstrapped.spice spice/sample_switch_bootstrapped.spice tests/faults/switch_narrow_fingers.patch
	@for build in transmission_gate bootstrapped; do \
	  $(SIGNOFF) sim signoff/bentar.toml switch --corner ff_hot -D build=$$build \
	    -D switch=build/narrow/$$build.spice --out build/narrow/$$build > build/narrow/$$build.log 2>&1 \
	    || echo "failed: $$build"; \
	  echo "== $$build"; grep -E '^switch |rror' build/narrow/$$build.log; \
	done

# Every locked row on the bootstrapped switch, outside CI. The planted
# circuit faults patch the transmission gate, so only the rows are run.
signoff-bootstrapped: all
	$(SIGNOFF) run signoff/bentar.toml -D build=bootstrapped \
	  -D switch=spice/sample_switch_bootstrapped.spice --only spec -j $(JOBS)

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

flow:
	$(PYTHON) flow/run_flow.py

# ----------------------------------------------------------------------
# Logic benches in Icarus
# ----------------------------------------------------------------------

logic:
	$(PYTHON) tb/run_logic.py
