# DESERIALISER AND CLOCK DIVIDER
DESER_PHASES ?= 0 8 4 12 2 6 10 14 1 3 5 7 9 11 13 15

.PHONY: block-deser

block-deser:
	benches/blocks/deser/run_block $(CORNER) "$(DESER_PHASES)"
