# CLOCK PATH JITTER
.PHONY: jitter jitter-test

# The jitter bench at one corner through signoff
jitter:
	signoff sim signoff/acaphi.toml jitter --corner $(CORNER) --out $(BUILD)/jitter-$(CORNER)

# Its measures on known waves and on ngspice noise output written by hand
jitter-test:
	@python3 -B benches/jitter/test_measure.py tests/cases/jitter $(BUILD)/jitter-test

UNIT_TESTS += "make -s jitter-test"
