# ==============================================================================
# lane.mk : model and lane benches, eye plot and run timing
# ==============================================================================

PYTHON ?= python3
CORNER ?= tt

.PHONY: lane-standin model lane lane-plot training-plot logic-cases cpu-time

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

# A whole sign-off run on two cores, timed
cpu-time: setup
	/usr/bin/time -f "signoff run on 2 cores: %e s wall, %U s user, %S s system" \
	    taskset -c 0,1 signoff run signoff/lane.toml
