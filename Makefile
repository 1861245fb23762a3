# Surcap build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := preamp strongarm azsw eqsw refcopy bpsw bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist cdac check-cdac test signoff check codes ron-sweep crossings codes-mismatch powerup offset-history transitions clean

all: netlist check-cdac rtl synth layout

# Netlist the leaf cells
# xschem needs its own folder under HOME, and the undo buffer in memory
# when several runs start together.
netlist: $(NETLISTS)

build/xschem/%.spice: design/xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Rebuild the capacitor array and compare it with the committed one
check-cdac:
	@mkdir -p build/spice
	$(PYTHON) design/spice/gen_cdac.py build/spice/cdac.sp
	cmp build/spice/cdac.sp design/spice/cdac.sp

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/comp_core.toml
	signoff run signoff/surcap.toml

# Run everything that CI runs
# The converter's configuration takes every core, and the drawn core's
# starts on three quarters of them once the converter's rows are done: the
# planted faults that follow run two simulations at a time and leave the
# rest idle. Both run even when the other fails, and the core's report
# follows.
CORES := $(shell nproc)
ADC_JOBS ?= $(CORES)
CORE_JOBS ?= $(shell echo $$(( $(CORES) > 1 ? $(CORES) * 3 / 4 : 1 )))
ADC_VALUES := build/signoff/surcap/spec/values.csv

check: all test
	@mkdir -p build
	@rm -f $(ADC_VALUES)
	@status=0; \
	signoff run signoff/surcap.toml -j $(ADC_JOBS) & adc=$$!; \
	while kill -0 $$adc 2>/dev/null && [ ! -f $(ADC_VALUES) ]; do sleep 5; done; \
	signoff run signoff/comp_core.toml -j $(CORE_JOBS) > build/comp_core_signoff.log 2>&1 || status=1; \
	wait $$adc || status=1; \
	cat build/comp_core_signoff.log; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Convert the codes inputs at typical and print the codes
CODES_RUN := build/codes/spec/codes/tt

codes: all
	signoff sim signoff/surcap.toml codes --corner tt --samples 0 --out build/codes
	@grep -E '^(code|ideal)_[0-9]+ = |^err_max_lsb = ' $(CODES_RUN)/command.log || { echo "no codes in $(CODES_RUN)/command.log"; exit 1; }

# Sweep the switches' on-resistance at the slow corner (not run in CI)
RON_RUN := build/ron_sweep/spec/ron_sweep/ss_cold

ron-sweep: build/xschem/bpsw.spice build/xschem/azsw.spice
	signoff sim signoff/ron_sweep.toml ron_sweep --corner ss_cold --samples 0 --out build/ron_sweep
	@grep -E '^[a-z_]+ += ' $(RON_RUN)/run.log
	@echo "curves: $(RON_RUN)/ron_tg.dat $(RON_RUN)/ron_az.dat"

# Run each block's shortest bench at every crossing (not run in CI)
CROSSINGS := ss_hv_cold ss_lv_hot ff_lv_hot ff_hv_cold ss_rc_low ff_rc_high sf_lv_cold fs_lv_cold
CROSSING_BENCHES := codes decision offset loopgain
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench).$(corner).log))

crossings: all
	@rm -rf build/crossings
	$(MAKE) -j$(CORES) --no-print-directory $(CROSSING_RUNS)
	@grep -H -E ' (tt|ss|ff|sf|fs)_[a-z_]+: ' $(CROSSING_RUNS)

build/crossings/%.log:
	@mkdir -p $(@D)
	signoff sim signoff/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --samples 0 --out build/crossings/$* > $@ 2>&1 || { tail -20 $@; exit 1; }

# Convert the codes inputs at ss_cold with five mismatch samples (not run in CI)
codes-mismatch: all
	signoff sim signoff/surcap.toml codes --corner ss_cold --samples 5 --out build/codes_mismatch
	@grep -h -E '^(code|ideal)_[0-9]+ = |^err_max_lsb = |^top_headroom_mv = ' build/codes_mismatch/spec/codes/*/command.log

# Power the converter up from 0 V at three corners (not run in CI)
POWERUP_CORNERS := tt ss_cold ff_hot
POWERUP_FIGURES := code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 first_code \
  conversions_to_settle wake_up_us vcml_at_first_sample_mv vcmp_at_first_sample_mv top_at_first_sample_mv

powerup: all
	signoff sim signoff/powerup.toml powerup --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/powerup
	@status=0; \
	for corner in $(POWERUP_CORNERS); do \
	  log=build/powerup/spec/powerup/$$corner/run.log; \
	  echo "$$corner:"; \
	  grep -E '^(code_[0-9]+|first_code|conversions_to_settle|wake_up_us|[a-z]+_at_[a-z0-9_]+_mv) += ' $$log; \
	  for figure in $(POWERUP_FIGURES); do \
	    grep -q -E "^$$figure += " $$log || { echo "$$corner: no $$figure in $$log"; status=1; }; \
	  done; \
	done; \
	exit $$status

# Bisect the offset after four full-scale conversions at tt and ff_hot (not run in CI)
offset-history: all
	signoff sim signoff/offset_history.toml offset_history offset --corner tt,ff_hot --samples 0 -j 4 --out build/offset_history
	@grep -H -E '^(trip_[a-z_]+_mv|vcml_[a-z_]+_mv) = ' build/offset_history/spec/offset_history/*/run.log
	@grep -H -E '^const.offset_mv = |^offset_mv = ' build/offset_history/spec/offset/*/run.log

# Bisect the transitions at the major carries at tt and ss_cold (not run in CI)
transitions: all
	signoff sim signoff/transitions.toml transitions --corner tt,ss_cold --samples 0 -j 2 --out build/transitions

clean:
	rm -rf build

include mk/logic.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk
include mk/doc.mk
include mk/sine.mk
