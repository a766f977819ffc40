PLOT_DIR := build/plots
PLOT_CORNERS := tt ss_cold ff_hot
RESPONSE_RUNS := $(foreach corner,$(PLOT_CORNERS),$(PLOT_DIR)/response_$(corner)/spec/response/$(corner))

.PHONY: plots

# datasheet plots from their own runs; make -j3 plots runs three at a time
plots: doc/filter_response.png doc/thd_spectrum.png doc/startup.png

$(PLOT_DIR)/response_%.done: benches/response.sp
	$(SIGNOFF) sim $(CONFIG) response --corner $* --samples 0 -j 1 --out $(PLOT_DIR)/response_$*
	touch $@

$(PLOT_DIR)/thd_tt.done: benches/thd.sp
	$(SIGNOFF) sim $(CONFIG) thd --corner tt --samples 0 -j 1 --out $(PLOT_DIR)/thd_tt
	touch $@

$(PLOT_DIR)/startup_tt.done: benches/startup.sp
	$(SIGNOFF) sim $(CONFIG) startup --corner tt --samples 0 -j 1 --out $(PLOT_DIR)/startup_tt
	touch $@

# the model's curves join the response plot once its own target has written them
doc/filter_response.png: $(foreach corner,$(PLOT_CORNERS),$(PLOT_DIR)/response_$(corner).done) \
		$(wildcard build/model/response_*.txt) tools/plot.tcl
	tclsh tools/plot.tcl response $(PLOT_DIR)/filter_response.svg $(RESPONSE_RUNS)
	magick $(PLOT_DIR)/filter_response.svg -strip PNG8:$@

doc/thd_spectrum.png: $(PLOT_DIR)/thd_tt.done tools/plot.tcl
	tclsh tools/plot.tcl thd $(PLOT_DIR)/thd_spectrum.svg $(PLOT_DIR)/thd_tt/spec/thd/tt
	magick $(PLOT_DIR)/thd_spectrum.svg -strip PNG8:$@

doc/startup.png: $(PLOT_DIR)/startup_tt.done tools/plot.tcl
	tclsh tools/plot.tcl startup $(PLOT_DIR)/startup.svg $(PLOT_DIR)/startup_tt/spec/startup/tt
	magick $(PLOT_DIR)/startup.svg -strip PNG8:$@

# the datasheet's electrical characteristics from a signoff run of corbi.toml
VALUES ?= build/signoff/corbi/spec/values.csv
RUN_LABEL ?= the signoff run of corbi.toml in build/signoff/corbi

.PHONY: characteristics

characteristics:
	tclsh tools/characteristics.tcl $(VALUES) "$(RUN_LABEL)" signoff/corbi.limits.toml signoff/corbi.toml \
	    > doc/tables/characteristics.rst.new
	mv doc/tables/characteristics.rst.new doc/tables/characteristics.rst
