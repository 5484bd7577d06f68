# SHARED TABLES
# The store that lets the model, lane, tx and interp benches share table makes
.PHONY: shared-tables-test

shared-tables-test:
	tests/cases/tables/shared_cases $(BUILD)/tables-test

UNIT_TESTS += "make -s shared-tables-test"
