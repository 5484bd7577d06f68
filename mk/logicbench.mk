# LOGIC BENCH
# This file is read before mk/model.mk, so prerequisites name the model's build paths themselves.
LOGIC_BENCH_BUILD := $(BUILD)/logicbench
LOGIC_BENCH := $(LOGIC_BENCH_BUILD)/logic_bench
LOGIC_BENCH_MODEL := $(BUILD)/model

.PHONY: logic-bench

logic-bench: $(LOGIC_BENCH) $(LOGIC_BENCH_MODEL)/test_model

# The bench sees only link.hpp and model.hpp, so no Verilator header
$(LOGIC_BENCH_BUILD)/bench.o: benches/logic/bench.cpp $(wildcard model/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel -c -o $@ $<

$(LOGIC_BENCH): $(LOGIC_BENCH_BUILD)/bench.o $(LOGIC_BENCH_MODEL)/libacaphi_model.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $< $(LOGIC_BENCH_MODEL)/libacaphi_model.a \
		$(LOGIC_BENCH_MODEL)/tx/Vtx_logic__ALL.a $(LOGIC_BENCH_MODEL)/rx/Vrx_logic__ALL.a \
		$(LOGIC_BENCH_MODEL)/tx/verilated.o $(LOGIC_BENCH_MODEL)/tx/verilated_threads.o -pthread

all: logic-bench

UNIT_TESTS += "make -s logic-bench > /dev/null && build/logicbench/logic_bench --self-test"
