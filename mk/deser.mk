# DESERIALISER AND CLOCK DIVIDER
# The deser benches at one corner through signoff. DESER_STARTS="20" runs some of the
# wrap bench's write starts (theta codes 0..63) while designing.
.PHONY: block-deser deser-wrap deser-test

block-deser:
	signoff sim signoff/acaphi.toml deser --corner $(CORNER)

# The wrap starts at CORNER; CI runs them at ss only, so tt and ff come from here
deser-wrap:
	DESER_STARTS="$(DESER_STARTS)" signoff sim signoff/acaphi.toml deser_wrap --corner $(CORNER)

deser-test:
	@mkdir -p $(BUILD)/deser/tests
	tests/cases/deser/run_cases $(BUILD)/deser/tests

UNIT_TESTS += "make -s deser-test"
