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
