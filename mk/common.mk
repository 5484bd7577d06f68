# SHARED BENCH PARTS
.PHONY: common-test

common-test:
	tests/cases/common/test_cpu

UNIT_TESTS += "make -s common-test"
