# CHANNEL
CHANNEL_BUILD := $(BUILD)/channel
CHANNEL_BIN := $(CHANNEL_BUILD)/bin
CHANNEL_TEST_DIR := $(CHANNEL_BUILD)/test
CHANNEL_COMMON := tools/channel/table.cpp
CHANNEL_HEADERS := $(wildcard tools/channel/*.hpp)
RUN_SPICE := benches/common/run_spice

.PHONY: channel-tools channel-fit channel-test channel-plot

channel-tools: $(CHANNEL_BIN)/channel_fit $(CHANNEL_BIN)/channel_check $(CHANNEL_BIN)/test_channel

$(CHANNEL_BIN)/channel_fit: tools/channel/fit.cpp tools/channel/model.cpp $(CHANNEL_COMMON) $(CHANNEL_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ tools/channel/fit.cpp tools/channel/model.cpp $(CHANNEL_COMMON)

$(CHANNEL_BIN)/channel_check: tools/channel/check.cpp tools/channel/pulse.cpp $(CHANNEL_COMMON) $(CHANNEL_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ tools/channel/check.cpp tools/channel/pulse.cpp $(CHANNEL_COMMON)

$(CHANNEL_BIN)/test_channel: tools/channel/test_channel.cpp tools/channel/pulse.cpp $(CHANNEL_COMMON) $(CHANNEL_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ tools/channel/test_channel.cpp tools/channel/pulse.cpp $(CHANNEL_COMMON)

# Rewrites benches/channel/channel.sp
channel-fit: $(CHANNEL_BIN)/channel_fit
	$(CHANNEL_BIN)/channel_fit --out benches/channel/channel.sp --work $(CHANNEL_BUILD)/fit --spice $(RUN_SPICE)

# Decks write their tables into build/channel/test, relative to the repository root
channel-test: $(CHANNEL_BIN)/channel_check $(CHANNEL_BIN)/test_channel
	$(CHANNEL_BIN)/test_channel
	@rm -rf $(CHANNEL_TEST_DIR) && mkdir -p $(CHANNEL_TEST_DIR)
	$(RUN_SPICE) benches/channel/channel_ac.sp $(CHANNEL_TEST_DIR)/channel_ac.log
	$(RUN_SPICE) benches/channel/channel_tran.sp $(CHANNEL_TEST_DIR)/channel_tran.log
	$(CHANNEL_BIN)/channel_check --dir $(CHANNEL_TEST_DIR)

# Needs gnuplot (Debian gnuplot-nox) and the tables of channel-test
channel-plot: channel-test
	@command -v gnuplot >/dev/null || { echo "channel-plot: needs gnuplot (apt-get install gnuplot-nox)" >&2; exit 1; }
	gnuplot -e "data='$(CHANNEL_TEST_DIR)/channel_ac.txt'; out='doc/plots/channel_loss.png'" benches/channel/plot_loss.gp

UNIT_TESTS += "make -s channel-test"
all: channel-tools
