# TX DRIVER, IMPEDANCE CALIBRATION AND FORWARDED-CLOCK DUTY
.PHONY: tx duty tx-test

# One corner of each bench through signoff, CORNER=tt by default
tx: all
	signoff sim signoff/acaphi.toml tx --corner $(CORNER)

duty: all
	signoff sim signoff/acaphi.toml duty --corner $(CORNER)

tx-test:
	tests/cases/tx/test_pick

UNIT_TESTS += "make -s tx-test"
