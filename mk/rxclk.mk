# RECEIVE CLOCK PATH BENCH
RXCLK_RUN := benches/blocks/rxclk/run.sh
RXCLK_BIAS := benches/blocks/rxclk/run_bias.sh
RXCLK_RANGE := start_edge\|div2_frequency_ghz\|div2_swing_v\|clkrx_swing_v\|quadrature_error_ps\|c2c_duty_error_ps

.PHONY: block-rxclk div2

# Bias, the lane rate, then the ends of the input range: 3.5 GHz in half-rate mode and 10 GHz
block-rxclk:
	@mkdir -p $(BUILD)/rxclk/$(CORNER)
	@$(RXCLK_BIAS) $(CORNER) $(BUILD)/rxclk/$(CORNER)
	@$(RXCLK_RUN) $(CORNER) $(BUILD)/rxclk/$(CORNER) 8e9 0
	@$(RXCLK_RUN) $(CORNER) $(BUILD)/rxclk/$(CORNER) 3.5e9 1 > $(BUILD)/rxclk/$(CORNER)/range_3g5.txt
	@sed -n 's/^\($(RXCLK_RANGE)\) /range_3g5_half_\1 /p' $(BUILD)/rxclk/$(CORNER)/range_3g5.txt
	@$(RXCLK_RUN) $(CORNER) $(BUILD)/rxclk/$(CORNER) 10e9 0 > $(BUILD)/rxclk/$(CORNER)/range_10g.txt
	@sed -n 's/^\($(RXCLK_RANGE)\) /range_10g_\1 /p' $(BUILD)/rxclk/$(CORNER)/range_10g.txt

# div2 must start on the 2nd rising edge of ckp after rst falls
div2:
	@mkdir -p $(BUILD)/rxclk/div2
	@for frequency in 4e9 8e9; do \
		$(RXCLK_RUN) tt $(BUILD)/rxclk/div2 $$frequency 0 > $(BUILD)/rxclk/div2/figures_$$frequency.txt || exit 1; \
		edge=$$(awk '$$1 == "start_edge" { print $$3 }' $(BUILD)/rxclk/div2/figures_$$frequency.txt); \
		output=$$(awk '$$1 == "div2_frequency_ghz" { print $$3 }' $(BUILD)/rxclk/div2/figures_$$frequency.txt); \
		echo "div2_start_edge_$$frequency = $$edge"; \
		echo "div2_output_ghz_$$frequency = $$output"; \
		[ "$$edge" = 2 ] || { echo "div2: i first rose after edge $$edge at $$frequency Hz, not 2" >&2; exit 1; }; \
	done
