# DESERIALISER AND CLOCK DIVIDER
# The deser bench at one corner through signoff. DESER_STARTS="20" runs some of the
# write starts (theta codes 0..63) while designing.
.PHONY: block-deser deser-test

block-deser:
	DESER_STARTS="$(DESER_STARTS)" signoff sim signoff/acaphi.toml deser --corner $(CORNER)

deser-test:
	@mkdir -p $(BUILD)/deser/tests
	tests/cases/deser/run_cases $(BUILD)/deser/tests

UNIT_TESTS += "make -s deser-test"
