# Datasheet plots and table

SIGNOFF_RUN := build/signoff
TRANSITIONS_LOG := build/transitions/spec/transitions/tt/command.log

.PHONY: datasheet

# Redraw the datasheet's spectrum, transitions and table from the last runs
# Run make check (or signoff run on both configurations) and make transitions
# first. make model-ramp and make layout draw the other two plots.
datasheet:
	$(PYTHON) doc/plot_datasheet.py spectrum $(SIGNOFF_RUN)/surcap/spec/model/ss_cold_sample_1 doc/model_spectrum.png
	$(PYTHON) doc/plot_datasheet.py transitions $(TRANSITIONS_LOG) doc/transitions.png
	$(PYTHON) doc/datasheet_table.py signoff/surcap.limits.toml $(SIGNOFF_RUN)/surcap/spec/values.csv \
	  signoff/comp_core.limits.toml $(SIGNOFF_RUN)/comp_core/spec/values.csv doc/datasheet_table.rst
