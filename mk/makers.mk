# TABLE MAKERS
# The slicer maker's edge search on written brackets
.PHONY: makers-test

makers-test:
	@status=0; \
	tests/cases/tables/slicer_edge_cases $(BUILD)/makers-test/slicer || status=1; \
	exit $$status

UNIT_TESTS += "make -s makers-test"
