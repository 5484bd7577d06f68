CORNER ?= tt
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
UNIT_TESTS :=

.PHONY: all test unit-test clean

all:

# BLOCK, TOOL AND BENCH FRAGMENTS
include $(sort $(wildcard mk/*.mk))

# TESTS
# The unit tests, then every signoff configuration whole, then the open list.
test: all
	@status=0; \
	tests/run $(UNIT_TESTS) || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

unit-test: all
	tests/run $(UNIT_TESTS)

clean:
	rm -rf $(BUILD)
