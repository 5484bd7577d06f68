# RX DATA: rx_amp and slicer
.PHONY: block-rxdata block-rxdata-plot

# Figures print as name = value; the bench fails when a simulation or a figure does.
block-rxdata: measure
	benches/blocks/rxdata/rxdata $(CORNER)

# Eye plot from the last block-rxdata run at the corner; needs gnuplot
block-rxdata-plot:
	@command -v gnuplot >/dev/null || { echo "block-rxdata-plot: needs gnuplot (apt-get install gnuplot-nox)" >&2; exit 1; }
	@test -f $(BUILD)/rxdata/$(CORNER)/amp_eye_fold.txt || { echo "block-rxdata-plot: run make block-rxdata CORNER=$(CORNER) first" >&2; exit 1; }
	gnuplot -e "data='$(BUILD)/rxdata/$(CORNER)/amp_eye_fold.txt'; out='doc/plots/rxdata_eye_$(CORNER).png'; \
		heading='rx_amp output, block-rxdata at $(CORNER), transistors'" benches/blocks/rxdata/plot_eye.gp
