# ==============================================================================
# lane.mk : model and lane benches, eye plot and run timing
# ==============================================================================

PYTHON ?= python3
CORNER ?= tt

.PHONY: lane-standin model lane lane-plot training-plot logic-cases logic-crossing cpu-time

# Stand-ins close the lane before the transistor cells; never in sign-off
lane-standin: rtl-harness
	CORNER=$(CORNER) $(PYTHON) -m benches.lane --stage lane --standin

model:
	CORNER=$(CORNER) $(PYTHON) -m benches.lane --stage model

lane: rtl-harness
	CORNER=$(CORNER) $(PYTHON) -m benches.lane --stage lane

# Eye at the ADC input from the last transistor lane run at tt
lane-plot:
	$(PYTHON) -m model.plot_eye build/benches/lane_lane_tt/lane_adc.npz doc/eye_tt.png

# Training trace of the logic from the last model run at tt
training-plot:
	$(PYTHON) -m model.plot_training build/benches/lane_model_tt/training.json doc/training_tt.png

# Corner plants for the logic bench, from the model stage's block simulations
LOGIC_CORNERS ?= tt ss_hot ss_cold

logic-cases: setup
	for corner in $(LOGIC_CORNERS); do \
	    CORNER=$$corner $(PYTHON) -m benches.lane --stage model \
	        --save-plant tests/cases/logic/$$corner.json || exit 1; \
	done

# The plant of the least front-end gain for the logic bench: ss devices, 105 C,
# 0.665 V, rfac 0.8 and cfac 0.9, the crossing ss_hot_lv_rlow of make crossed
logic-crossing: setup
	SIGNOFF_CORNER=ss_hot_lv_rlow SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=105 \
	SIGNOFF_RFAC=0.8 SIGNOFF_CFAC=0.9 SIGNOFF_CWIRE=1.5e-16 \
	    $(PYTHON) -m benches.lane --stage model --skip-long-run \
	    --save-plant tests/cases/logic/ss_hot_lv_rlow.json

# A whole sign-off run on two cores, timed
cpu-time: setup
	/usr/bin/time -f "signoff run on 2 cores: %e s wall, %U s user, %S s system" \
	    taskset -c 0,1 signoff run signoff/lane.toml
