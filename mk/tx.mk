# TX BLOCK BENCH
.PHONY: block-tx block-tx-test block-tx-plot

block-tx:
	benches/blocks/tx/run.sh $(CORNER) $(BUILD)/tx/$(CORNER)

block-tx-test:
	benches/blocks/tx/test_analyse.sh

# Eye at both pads from the last block-tx run at CORNER
block-tx-plot:
	@test -s $(BUILD)/tx/$(CORNER)/figures.txt || { echo "block-tx-plot: run make block-tx CORNER=$(CORNER) first" >&2; exit 2; }
	phase=$$(awk '$$1 == "data_crossing_phase_ps" { print $$3 }' $(BUILD)/tx/$(CORNER)/figures.txt); \
	test -n "$$phase" || { echo "block-tx-plot: no data_crossing_phase_ps in figures.txt" >&2; exit 2; }; \
	gnuplot -e "waves='$(BUILD)/tx/$(CORNER)/waves.txt'; phase=$$phase; from=1235; \
		title_text='PRBS7 eye, block-tx at $(CORNER), transistors, 3 mm channel'; output='doc/plots/tx_eye_$(CORNER).png'" \
		benches/blocks/tx/eye.gp

UNIT_TESTS += "make -s block-tx-test"
