# Coherent sine on the whole converter

SINE_CORNERS := tt ss_cold ff_hot
SINE_LOGS := $(SINE_CORNERS:%=build/sine/%.log)
SINE_FIGURES := residual_lsb ideal_residual_lsb sinad_db delay_ns ideal_delay_ns tau_loop_ns \
  model_no_loop_delay_ns model_loop_delay_ns model_no_loop_diff_max_lsb model_loop_diff_max_lsb

.PHONY: sine

# Convert 32 samples of a sine at three corners, on the transistors and in
# the model at the same instants (not run in CI)
# Each corner is one signoff sim of its own, three side by side.
sine: all
	@rm -rf build/sine
	$(MAKE) -j3 --no-print-directory $(SINE_LOGS)
	@status=0; \
	for corner in $(SINE_CORNERS); do \
	  log=build/sine/$$corner/spec/sine/$$corner/command.log; \
	  echo "$$corner:"; \
	  grep -E '^[a-z][a-z0-9_]* = ' $$log; \
	  for figure in $(SINE_FIGURES); do \
	    grep -q -E "^$$figure = " $$log || { echo "$$corner: no $$figure in $$log"; status=1; }; \
	  done; \
	done; \
	exit $$status

build/sine/%.log:
	@mkdir -p $(@D)
	signoff sim signoff/sine.toml sine --corner $* --samples 0 --out build/sine/$* > $@ 2>&1 \
	  || { tail -20 $@; exit 1; }
