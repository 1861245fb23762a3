# Datasheet plots and table

SIGNOFF_RUN := build/signoff
TRANSITION_CORNERS := tt ss_cold

.PHONY: datasheet

# Redraw the datasheet's spectrum, transitions and table from the last runs
# Run make check (or signoff run on both configurations), make transitions
# and make model-transitions first. make model-ramp and make layout draw the
# other two plots.
datasheet:
	$(PYTHON) doc/plot_datasheet.py spectrum $(SIGNOFF_RUN)/surcap/spec/model/ss_cold_sample_1 doc/model_spectrum.png
	$(PYTHON) doc/plot_datasheet.py transitions doc/transitions.png \
	  $(TRANSITION_CORNERS:%=--log build/transitions/spec/transitions/%/command.log) \
	  $(TRANSITION_CORNERS:%=--model build/transitions_model/%.txt)
	$(PYTHON) doc/datasheet_table.py signoff/surcap.limits.toml $(SIGNOFF_RUN)/surcap/spec/values.csv \
	  signoff/comp_core.limits.toml $(SIGNOFF_RUN)/comp_core/spec/values.csv doc/datasheet_table.rst
