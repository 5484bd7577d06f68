# LANE
# The lane at one corner through signoff, as signoff runs it.
lane: measure
	signoff sim signoff/acaphi.toml lane --corner $(CORNER)

# The lane with some blocks as behavioural views, for design only.
BEHAVIOURAL ?=
lane-views: measure
	mkdir -p $(BUILD)/lane-views/$(CORNER)
	benches/lane/netlist $(BEHAVIOURAL) > $(BUILD)/lane-views/$(CORNER)/cells.spice
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_NETLIST=$(PWD)/$(BUILD)/lane-views/$(CORNER)/cells.spice \
	SIGNOFF_DIR=$(PWD)/$(BUILD)/lane-views/$(CORNER) benches/lane/lane

.PHONY: lane lane-views

# Eye at the amplifier output from the last lane run at CORNER through signoff sim
LANE_RUN := $(BUILD)/signoff/acaphi.sim.lane/spec/lane/$(CORNER)
lane-plot:
	@test -s $(LANE_RUN)/eye_fold.txt || { echo "lane-plot: run make lane CORNER=$(CORNER) first" >&2; exit 2; }
	@command -v gnuplot > /dev/null || { echo "lane-plot: needs gnuplot (apt-get install gnuplot-nox)" >&2; exit 1; }
	gnuplot -e "data='$(LANE_RUN)/eye_fold.txt'; out='doc/plots/lane_eye_$(CORNER).png'; \
		heading='rx_amp output in the lane, lane at $(CORNER), transistors'" benches/blocks/rxdata/plot_eye.gp

.PHONY: lane-plot
