# TABLE MAKERS IN THE BENCHES
# The model bench's table steps and their CPU lines, on stand-in makers
.PHONY: tables-test

tables-test:
	tests/cases/tables/model_steps $(BUILD)/tables-test

UNIT_TESTS += "make -s tables-test"
