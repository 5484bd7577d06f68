# DESERIALISER AND CLOCK DIVIDER
# The deser bench at one corner through signoff. DESER_PHASES="0 4 8 12" runs other
# data clock phases (indices 0..15, steps of 15.625 ps) for a recorded sweep.
.PHONY: block-deser deser-test

block-deser:
	DESER_PHASES="$(DESER_PHASES)" signoff sim signoff/acaphi.toml deser --corner $(CORNER)

deser-test:
	@mkdir -p $(BUILD)/deser/tests
	tests/cases/deser/run_cases $(BUILD)/deser/tests

UNIT_TESTS += "make -s deser-test"
