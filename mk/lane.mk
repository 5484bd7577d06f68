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
