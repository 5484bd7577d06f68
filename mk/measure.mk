# WAVEFORM MEASUREMENTS
MEASURE := $(BUILD)/bin/measure
MEASURE_LIBRARY := $(BUILD)/measure/libmeasure.a
MEASURE_TEST := $(BUILD)/measure/test_measure
MEASURE_HEADERS := $(wildcard tools/measure/*.hpp)
MEASURE_LIBRARY_SOURCES := $(filter-out tools/measure/main.cpp tools/measure/test_measure.cpp,\
	$(wildcard tools/measure/*.cpp))
MEASURE_OBJECTS := $(patsubst tools/measure/%.cpp,$(BUILD)/measure/%.o,$(MEASURE_LIBRARY_SOURCES))

.PHONY: measure measure-test

measure: $(MEASURE)

$(BUILD)/measure/%.o: tools/measure/%.cpp $(MEASURE_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(MEASURE_LIBRARY): $(MEASURE_OBJECTS)
	@mkdir -p $(dir $@)
	rm -f $@
	ar rcs $@ $^

$(MEASURE): $(BUILD)/measure/main.o $(MEASURE_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(MEASURE_TEST): $(BUILD)/measure/test_measure.o $(MEASURE_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^

# The runner's own cases run inside the same target, so one failure fails the target
measure-test: $(MEASURE_TEST) $(MEASURE)
	@mkdir -p $(BUILD)/measure/scratch
	@status=0; \
	$(MEASURE_TEST) tests/cases/measure $(BUILD)/measure/scratch || status=1; \
	tests/cases/measure/runner_cases tests/run || status=1; \
	exit $$status

UNIT_TESTS += "make -s measure-test"
all: measure
