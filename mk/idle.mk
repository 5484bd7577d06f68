# IDLE
.PHONY: idle idle-test

# RX tails gated and enabled at one corner through signoff
idle:
	signoff sim signoff/acaphi.toml idle --corner $(CORNER)

idle-test:
	benches/idle/test_idle.sh

UNIT_TESTS += "make -s idle-test"
