# SIZING TABLES
SIZING := $(BUILD)/sizing/sizing
SIZING_SOURCES := $(wildcard tools/sizing/*.cpp)
NGSPICE_PREFIX ?= /usr/local

.PHONY: sizing tables sizing-test

sizing: $(SIZING)

$(SIZING): $(SIZING_SOURCES) $(wildcard tools/sizing/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I$(NGSPICE_PREFIX)/include -o $@ $(SIZING_SOURCES) \
		-L$(NGSPICE_PREFIX)/lib -lngspice -Wl,-rpath,$(NGSPICE_PREFIX)/lib

tables: $(SIZING)
	$(SIZING) --out tools/sizing/tables all

sizing-test: $(SIZING)
	tools/sizing/test_sizing $(SIZING)

UNIT_TESTS += "make -s sizing-test"
all: sizing
