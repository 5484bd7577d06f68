# LANE
# The lane at one corner through signoff, as signoff runs it. signoff sim exits
# non-zero when a row of the lane fails or prints nothing.
lane: measure model
	signoff sim signoff/acaphi.toml lane --corner $(CORNER)

# The model bench alone at one corner
model-bench: measure model
	signoff sim signoff/acaphi.toml model --corner $(CORNER)

.PHONY: lane model-bench

# Eye at the amplifier output from the last lane run at CORNER through signoff sim
LANE_RUN := $(BUILD)/signoff/acaphi.sim.lane/spec/lane/$(CORNER)
lane-plot:
	@test -s $(LANE_RUN)/eye_fold.txt || { echo "lane-plot: run make lane CORNER=$(CORNER) first" >&2; exit 2; }
	@command -v gnuplot > /dev/null || { echo "lane-plot: needs gnuplot (apt-get install gnuplot-nox)" >&2; exit 1; }
	gnuplot -e "data='$(LANE_RUN)/eye_fold.txt'; out='doc/plots/lane_eye_$(CORNER).png'; \
		heading='rx_amp output in the lane, lane at $(CORNER), transistors'" doc/plots/plot_eye.gp

.PHONY: lane-plot

# Deck pieces (port check, code lines, word lanes) and the pulse table's analysis
lane-test:
	@status=0; \
	tests/cases/lane/deck_cases $(BUILD)/lane/test || status=1; \
	tests/cases/lane/pulse_cases $(BUILD)/lane/test || status=1; \
	exit $$status

.PHONY: lane-test
UNIT_TESTS += "make -s lane-test"
