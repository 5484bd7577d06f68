# LOGIC
LOGIC_BUILD := $(BUILD)/logic
LOGIC_SOURCES := rtl/acaphi_logic_pkg.sv $(filter-out rtl/acaphi_logic_pkg.sv,$(sort $(wildcard rtl/*.sv)))
LOGIC_TOPS := tx_logic rx_logic acaphi_logic

.PHONY: logic-lint logic-synth logic-reset logic-unit

# Verilator -Wall on each top, one pass or fail line a top
logic-lint:
	@command -v verilator > /dev/null || { echo "fail: logic_lint: verilator not found"; exit 1; }
	@mkdir -p $(LOGIC_BUILD)/lint
	@status=0; for top in $(LOGIC_TOPS); do \
		if verilator --lint-only -Wall -Mdir $(LOGIC_BUILD)/lint --top-module $$top $(LOGIC_SOURCES) \
			> $(LOGIC_BUILD)/lint/$$top.log 2>&1; then echo "pass: logic_lint_$$top"; \
		else echo "fail: logic_lint_$$top (build/logic/lint/$$top.log)"; status=1; fi; \
	done; exit $$status

# Yosys reads the wrapper through slang and maps it to generic cells
logic-synth:
	@mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/synth.log -p "read_slang $(LOGIC_SOURCES); hierarchy -top acaphi_logic; synth -top acaphi_logic; stat" \
		> /dev/null
	@! grep -q '[$$]_DLATCH' $(LOGIC_BUILD)/synth.log || { echo "logic-synth: latches inferred" >&2; exit 1; }
	@grep -m1 -E '^ +[0-9]+ cells$$' $(LOGIC_BUILD)/synth.log

# Icarus run of both dies through reset, prints reset_unknowns
logic-reset:
	benches/logic/reset_test $(LOGIC_BUILD)/reset

logic-unit:
	tests/cases/logic/run

UNIT_TESTS += "make -s logic-lint" "tests/cases/logic/run"
