# Model linearity

MODEL_RAMP_RUN := build/model_ramp/run
PARAMS ?= $(MODEL_RAMP_RUN)/spec/model/ss_cold_sample_1/params.txt
LINEARITY_PNG ?= doc/model_linearity.png

.PHONY: model-ramp

# Convert a slow ramp with the model and plot DNL and INL (not run in CI)
# The parameters come from the model bench at ss_cold, mismatch sample 1,
# unless PARAMS names another file.
model-ramp: $(PARAMS)
	$(PYTHON) doc/plot_linearity.py $(PARAMS) build/model_ramp $(LINEARITY_PNG)

$(MODEL_RAMP_RUN)/spec/model/ss_cold_sample_1/params.txt: | all
	signoff sim signoff/surcap.toml model --corner ss_cold --samples 2 --out $(MODEL_RAMP_RUN)

# Sweep the array's unit mismatch in the model at ss_cold (not run in CI)
# The nominal parameters come from the model bench without mismatch, and
# every sigma converts 20 arrays drawn from fixed seeds.
UNIT_RUN := build/unit_mismatch
UNIT_SIGMAS := 0.41 1 1.5 2 2.5 3 4

.PHONY: unit-mismatch model-transitions

unit-mismatch: $(UNIT_RUN)/nominal/spec/model/ss_cold/params.txt
	$(PYTHON) benches/unit_mismatch.py $< $(UNIT_RUN)/arrays $(UNIT_SIGMAS:%=--sigma %) \
	  --arrays 20 --ramps 20 --jobs 2

$(UNIT_RUN)/nominal/spec/model/ss_cold/params.txt: | all
	signoff sim signoff/surcap.toml model --corner ss_cold --samples 0 --out $(UNIT_RUN)/nominal

# Find the model's transitions at tt and ss_cold beside the transistors' (not run in CI)
# Run make transitions first.
TRANSITIONS_MODEL := build/transitions_model

model-transitions: | all
	signoff sim signoff/surcap.toml model --corner tt,ss_cold --samples 0 -j 2 --out $(TRANSITIONS_MODEL)/nominal
	@for corner in tt ss_cold; do \
	  echo "$$corner:"; \
	  $(PYTHON) benches/model_transitions.py $(TRANSITIONS_MODEL)/nominal/spec/model/$$corner/params.txt \
	    $(TRANSITIONS_MODEL)/$$corner --transistors build/transitions/spec/transitions/$$corner/command.log \
	    > $(TRANSITIONS_MODEL)/$$corner.txt || exit 1; \
	  cat $(TRANSITIONS_MODEL)/$$corner.txt; \
	done

# Compare the extracted array with the schematic array in the model at ss_cold (not run in CI)
# Each array gets the model bench without mismatch and with the row's two
# mismatch samples; the schematic array is the same configuration with
# cdac_layout and cdac_parasitics emptied.
ARRAY_RUN := build/array_record
ARRAY_MODEL = $(ARRAY_RUN)/$(1)/spec/model/$(2)/params.txt

.PHONY: array-record

array-record: | all
	signoff extract signoff/surcap.toml cdac
	signoff sim signoff/surcap.toml model --corner ss_cold --samples 0 --out $(ARRAY_RUN)/extracted
	signoff sim signoff/surcap.toml model --corner ss_cold --samples 0 -D cdac_layout= -D cdac_parasitics= --out $(ARRAY_RUN)/schematic
	signoff sim signoff/surcap.toml model --corner ss_cold --samples 2 -j 2 --out $(ARRAY_RUN)/extracted_mismatch
	signoff sim signoff/surcap.toml model --corner ss_cold --samples 2 -j 2 -D cdac_layout= -D cdac_parasitics= --out $(ARRAY_RUN)/schematic_mismatch
	$(PYTHON) benches/array_record.py build/extracted/cdac.spice \
	  $(call ARRAY_MODEL,schematic,ss_cold) $(call ARRAY_MODEL,extracted,ss_cold) $(ARRAY_RUN)/ramps \
	  $(foreach sample,1 2,--sample sample$(sample) $(call ARRAY_MODEL,schematic_mismatch,ss_cold_sample_$(sample)) \
	    $(call ARRAY_MODEL,extracted_mismatch,ss_cold_sample_$(sample))) \
	  --jobs 2 > $(ARRAY_RUN)/record.txt
	cat $(ARRAY_RUN)/record.txt
