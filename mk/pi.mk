# PI BLOCK BENCH
.PHONY: block-pi block-pi-test

block-pi:
	benches/blocks/pi/run.sh $(CORNER) $(BUILD)/pi/bench_$(CORNER)

block-pi-test:
	benches/blocks/pi/test_codes.sh
	benches/blocks/pi/test_analyse.sh

UNIT_TESTS += "make -s block-pi-test"
