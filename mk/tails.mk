# CML TAIL HEADROOM AND DIV2 SWING
.PHONY: tails-test tails

tails-test:
	tests/cases/tails/test_headroom.sh
	benches/div2/test_swing.sh

# The tails bench at one corner through signoff
tails:
	signoff sim signoff/acaphi.toml tails --corner $(CORNER)

UNIT_TESTS += "make -s tails-test"
