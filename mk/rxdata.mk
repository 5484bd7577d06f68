# RX DATA: SLICER AND AMPLIFIER
.PHONY: slicer slicer-test

# The slicer deck bench at CORNER through signoff; its row is judged at ss
slicer:
	signoff sim signoff/acaphi.toml slicer --corner $(CORNER)

# The deck's own test runs it through signoff on stand-ins of known delay
slicer-test:
	@status=0; \
	python3 benches/slicer/test_measure.py $(BUILD)/slicer/test || status=1; \
	python3 benches/slicer/test_resolve.py $(BUILD)/slicer/test/resolve || status=1; \
	exit $$status

UNIT_TESTS += "make -s slicer-test"
