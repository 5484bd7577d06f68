# INTERPOLATOR CODE LINES AND CLOCK-PATH MEASUREMENTS
.PHONY: pi-test interp

pi-test:
	benches/blocks/pi/test_codes.sh
	benches/interp/test_linearity.sh
	benches/interp/test_windows.sh
	benches/interp/test_period.sh
	benches/div2/test_start_edge.sh

# The interp bench at one corner through signoff, as signoff runs it
interp: measure model
	signoff sim signoff/acaphi.toml interp --corner $(CORNER)

UNIT_TESTS += "make -s pi-test"
