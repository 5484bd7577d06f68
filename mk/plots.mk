# PLOTS
# The model on the committed tt table set; redraws the committed PNGs in doc/plots
PLOTS_BUILD := $(BUILD)/plots
PLOTS_RUN := $(PLOTS_BUILD)/tt
PLOTS_TABLES := tests/cases/model/tt
GNUPLOT ?= gnuplot

.PHONY: plots

# The PNGs are drawn in the build folder and copied only when both are made
plots: $(MODEL)
	@command -v $(GNUPLOT) > /dev/null || { echo "plots: $(GNUPLOT) not found; install the Debian package gnuplot-nox" >&2; exit 1; }
	rm -rf $(PLOTS_RUN) && mkdir -p $(PLOTS_BUILD) && cp -r $(PLOTS_TABLES) $(PLOTS_RUN)
	$(MODEL) --tables $(PLOTS_RUN) --zcal-only > $(PLOTS_RUN)/zcal.out
	$(MODEL) --tables $(PLOTS_RUN) --trace $(PLOTS_RUN)/training.trace > $(PLOTS_RUN)/model.figures
	$(GNUPLOT) -c doc/plots/plot_training.gp $(PLOTS_RUN) $(PLOTS_BUILD)/training_trace_tt.png
	$(GNUPLOT) -c doc/plots/plot_margin.gp $(PLOTS_RUN) $(PLOTS_BUILD)/margin_scan_tt.png
	cp $(PLOTS_BUILD)/training_trace_tt.png $(PLOTS_BUILD)/margin_scan_tt.png doc/plots/
