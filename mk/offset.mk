# SLICER OFFSET AFTER TRIM
.PHONY: offset offset-test

# 32 seeds at CORNER through signoff, OFFSET_WORKERS seeds at a time (default 4)
offset:
	signoff sim signoff/acaphi.toml offset --corner $(CORNER)

offset-test:
	@python3 benches/offset/test_offset.py tests/cases/offset $(BUILD)/offset/test

UNIT_TESTS += "make -s offset-test"
