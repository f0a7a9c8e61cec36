# ==============================================================================
# lane.mk : model and lane benches, eye plot and run timing
# ==============================================================================

PYTHON ?= python3
CORNER ?= tt

.PHONY: lane-standin model lane lane-plot cpu-time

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

# A whole sign-off run on two cores, timed
cpu-time: setup
	/usr/bin/time -f "signoff run on 2 cores: %e s wall, %U s user, %S s system" \
	    taskset -c 0,1 signoff run signoff/lane.toml
