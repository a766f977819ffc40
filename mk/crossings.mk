# each block's shortest bench once at the crossings that the specification's ranges allow,
# outside CI; the passive crossings come from signoff/crossings/crossings.toml
CROSSINGS_DIR := build/crossings
CROSSINGS_BENCHES := ota_ac ota_stb buffer_stb testpath switch_sweep testctl_alone biquad
CROSSINGS_CONFIG := signoff/crossings/crossings.toml

.PHONY: crossings

crossings: logic
	@mkdir -p $(CROSSINGS_DIR)
	-$(SIGNOFF) sim -j 4 --samples 0 --out $(CROSSINGS_DIR)/slow_cold $(CONFIG) $(CROSSINGS_BENCHES) \
	    --corner ss_cold > $(CROSSINGS_DIR)/slow_cold.log 2>&1
	-$(SIGNOFF) sim -j 4 --samples 0 --out $(CROSSINGS_DIR)/slow_hot $(CONFIG) $(CROSSINGS_BENCHES) \
	    --corner ss_cold --at temp=125 > $(CROSSINGS_DIR)/slow_hot.log 2>&1
	-$(SIGNOFF) sim -j 4 --samples 0 --out $(CROSSINGS_DIR)/fast_hot_low $(CONFIG) $(CROSSINGS_BENCHES) \
	    --corner ff_hot --at vdd=1.62 > $(CROSSINGS_DIR)/fast_hot_low.log 2>&1
	-$(SIGNOFF) sim -j 4 --samples 0 --out $(CROSSINGS_DIR)/ss_passive_low $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) \
	    --corner ss_passive_low > $(CROSSINGS_DIR)/ss_passive_low.log 2>&1
	-$(SIGNOFF) sim -j 4 --samples 0 --out $(CROSSINGS_DIR)/ff_passive_high $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) \
	    --corner ff_passive_high > $(CROSSINGS_DIR)/ff_passive_high.log 2>&1
	tclsh tools/crossings_table.tcl doc/tables/crossings.rst \
	    "ss, 1.62 V, -40 C, res and cap high" $(CROSSINGS_DIR)/slow_cold.log \
	    "ss, 1.62 V, 125 C, res and cap high" $(CROSSINGS_DIR)/slow_hot.log \
	    "ff, 1.62 V, 125 C, res and cap low" $(CROSSINGS_DIR)/fast_hot_low.log \
	    "ss, 1.62 V, -40 C, res and cap low" $(CROSSINGS_DIR)/ss_passive_low.log \
	    "ff, 1.98 V, 125 C, res and cap high" $(CROSSINGS_DIR)/ff_passive_high.log
	cat doc/tables/crossings.rst
