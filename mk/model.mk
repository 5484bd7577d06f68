# LINK MODEL
MODEL_BUILD := $(BUILD)/model
MODEL := $(BUILD)/bin/acaphi_model
MODEL_TEST := $(MODEL_BUILD)/test_model
MODEL_RTL := $(sort $(wildcard rtl/*.sv))
MODEL_HEADERS := $(wildcard model/*.hpp)
MODEL_CORE := model/tables.cpp model/channel.cpp model/analysis.cpp
MODEL_CORE_OBJECTS := $(patsubst model/%.cpp,$(MODEL_BUILD)/%.o,$(MODEL_CORE))
MODEL_LIBRARY := $(MODEL_BUILD)/libacaphi_model.a
VERILATOR ?= verilator
VERILATOR_ROOT_DIR = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

.PHONY: model model-test

model: $(MODEL)

# Each top is Verilated into its own folder; one copy of the runtime is linked
$(MODEL_BUILD)/tx/Vtx_logic__ALL.a: $(MODEL_RTL)
	@mkdir -p $(dir $@)
	$(VERILATOR) --cc -Wall --build -j 2 --Mdir $(MODEL_BUILD)/tx --top-module tx_logic $(MODEL_RTL)

$(MODEL_BUILD)/rx/Vrx_logic__ALL.a: $(MODEL_RTL)
	@mkdir -p $(dir $@)
	$(VERILATOR) --cc -Wall --build -j 2 --Mdir $(MODEL_BUILD)/rx --top-module rx_logic $(MODEL_RTL)

$(MODEL_BUILD)/%.o: model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(MODEL_LIBRARY): $(MODEL_CORE_OBJECTS) $(MODEL_BUILD)/link.o
	@mkdir -p $(dir $@)
	rm -f $@
	ar rcs $@ $^

$(MODEL_BUILD)/link.o: model/link.cpp $(MODEL_HEADERS) $(MODEL_BUILD)/tx/Vtx_logic__ALL.a $(MODEL_BUILD)/rx/Vrx_logic__ALL.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -isystem $(MODEL_BUILD)/tx -isystem $(MODEL_BUILD)/rx -isystem $(VERILATOR_ROOT_DIR)/include \
		-isystem $(VERILATOR_ROOT_DIR)/include/vltstd -c -o $@ $<

$(MODEL_BUILD)/main.o: model/main.cpp $(MODEL_HEADERS) $(MEASURE_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Itools/measure -c -o $@ $<

$(MODEL): $(MODEL_BUILD)/main.o $(MODEL_LIBRARY) $(MEASURE_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $(MODEL_BUILD)/main.o $(MODEL_LIBRARY) \
		$(MODEL_BUILD)/tx/Vtx_logic__ALL.a $(MODEL_BUILD)/rx/Vrx_logic__ALL.a \
		$(MODEL_BUILD)/tx/verilated.o $(MODEL_BUILD)/tx/verilated_threads.o $(MEASURE_LIBRARY) -pthread

$(MODEL_TEST): $(MODEL_BUILD)/test_model.o $(MODEL_CORE_OBJECTS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^

# Unit cases, then the model on a synthetic corner and on broken copies of it
model-test: $(MODEL_TEST) $(MODEL)
	@rm -rf $(MODEL_BUILD)/scratch && mkdir -p $(MODEL_BUILD)/scratch
	@status=0; \
	$(MODEL_TEST) tests/cases/model $(MODEL_BUILD)/scratch || status=1; \
	tests/cases/model/run_cases $(MODEL) $(MODEL_TEST) $(MODEL_BUILD)/scratch || status=1; \
	exit $$status

UNIT_TESTS += "make -s model-test"
all: model

# The model bench's threshold search on a slicer model (benches/model/offsets.py)
.PHONY: model-offsets-test
model-offsets-test:
	@python3 benches/model/test_offsets.py

UNIT_TESTS += "make -s model-offsets-test"
