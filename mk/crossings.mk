# each block's shortest bench once at the crossings that the specification's ranges allow,
# outside CI; the passive crossings come from signoff/crossings/crossings.toml.
# make -j5 crossings runs the five side by side.
CROSSINGS_DIR := build/crossings
CROSSINGS_BENCHES := ota_ac ota_stb buffer_stb testpath testctl_alone biquad
CROSSINGS_CONFIG := signoff/crossings/crossings.toml
CROSSINGS_JOBS ?= 2

crossing_args_slow_cold := $(CONFIG) --corner ss_cold
crossing_args_slow_hot := $(CONFIG) --corner ss_cold --at temp=125
crossing_args_fast_hot_low := $(CONFIG) --corner ff_hot --at vdd=1.62
crossing_args_ss_passive_low := $(CROSSINGS_CONFIG) --corner ss_passive_low
crossing_args_ff_passive_high := $(CROSSINGS_CONFIG) --corner ff_passive_high

CROSSINGS := slow_cold slow_hot fast_hot_low ss_passive_low ff_passive_high

.PHONY: crossings

# a crossing where a row misses still writes its log, which the table reports
$(CROSSINGS_DIR)/%.log: logic layout
	@mkdir -p $(CROSSINGS_DIR)
	-$(SIGNOFF) sim -j $(CROSSINGS_JOBS) --samples 0 --out $(CROSSINGS_DIR)/$* \
	    $(firstword $(crossing_args_$*)) $(CROSSINGS_BENCHES) $(wordlist 2,9,$(crossing_args_$*)) > $@ 2>&1

# the switch sweep probes the switches' devices by name, which the extracted network renumbers
$(CROSSINGS_DIR)/%_switches.log: logic layout
	@mkdir -p $(CROSSINGS_DIR)
	-$(SIGNOFF) sim -j 1 --samples 0 --schematic --out $(CROSSINGS_DIR)/$*_switches \
	    $(firstword $(crossing_args_$*)) switch_sweep $(wordlist 2,9,$(crossing_args_$*)) > $@ 2>&1

# the whole filter once at the slowest otas, ss at 125 C
$(CROSSINGS_DIR)/slow_hot_filter.log: logic layout
	@mkdir -p $(CROSSINGS_DIR)
	-$(SIGNOFF) sim -j 1 --samples 0 --out $(CROSSINGS_DIR)/slow_hot_filter \
	    $(CONFIG) filter --corner ss_cold --at temp=125 > $@ 2>&1

crossings: $(foreach crossing,$(CROSSINGS),$(CROSSINGS_DIR)/$(crossing).log $(CROSSINGS_DIR)/$(crossing)_switches.log) \
		$(CROSSINGS_DIR)/slow_hot_filter.log
	tclsh tools/crossings_table.tcl doc/tables/crossings.rst \
	    "Whole filter, ss, 1.62 V, 125 C, res and cap high" $(CROSSINGS_DIR)/slow_hot_filter.log filter \
	    "ss, 1.62 V, -40 C, res and cap high" $(CROSSINGS_DIR)/slow_cold.log biquad \
	    "ss, 1.62 V, 125 C, res and cap high" $(CROSSINGS_DIR)/slow_hot.log biquad \
	    "ff, 1.62 V, 125 C, res and cap low" $(CROSSINGS_DIR)/fast_hot_low.log biquad \
	    "ss, 1.62 V, -40 C, res and cap low" $(CROSSINGS_DIR)/ss_passive_low.log biquad \
	    "ff, 1.98 V, 125 C, res and cap high" $(CROSSINGS_DIR)/ff_passive_high.log biquad \
	    "Switches, ss, 1.62 V, -40 C, res and cap high" $(CROSSINGS_DIR)/slow_cold_switches.log switch_sweep \
	    "Switches, ss, 1.62 V, 125 C, res and cap high" $(CROSSINGS_DIR)/slow_hot_switches.log switch_sweep \
	    "Switches, ff, 1.62 V, 125 C, res and cap low" $(CROSSINGS_DIR)/fast_hot_low_switches.log switch_sweep \
	    "Switches, ss, 1.62 V, -40 C, res and cap low" $(CROSSINGS_DIR)/ss_passive_low_switches.log switch_sweep \
	    "Switches, ff, 1.98 V, 125 C, res and cap high" $(CROSSINGS_DIR)/ff_passive_high_switches.log switch_sweep
	printf '\nEvery run of this table was made at commit %s.\n' "$$(git rev-parse --short HEAD)" >> doc/tables/crossings.rst
	cat doc/tables/crossings.rst

# corner_gain and offset with 30 mismatch samples at tt and ss_cold, outside CI, which keeps the
# locked sample counts. The filter runs on the extracted core, about a CPU minute a sample.
MISMATCH_DIR := build/mismatch_30

.PHONY: mismatch-30

mismatch-30: logic layout
	@mkdir -p $(MISMATCH_DIR) doc/tables
	-$(SIGNOFF) sim -j $(CROSSINGS_JOBS) --samples 30 --out $(MISMATCH_DIR)/filter_tt $(CONFIG) filter \
	    --corner tt > $(MISMATCH_DIR)/filter_tt.log 2>&1 & \
	$(SIGNOFF) sim -j $(CROSSINGS_JOBS) --samples 30 --out $(MISMATCH_DIR)/filter_ss_cold $(CONFIG) filter \
	    --corner ss_cold > $(MISMATCH_DIR)/filter_ss_cold.log 2>&1; wait
	-$(SIGNOFF) sim -j $(CROSSINGS_JOBS) --samples 30 --out $(MISMATCH_DIR)/offset $(CONFIG) offset \
	    --corner tt,ss_cold > $(MISMATCH_DIR)/offset.log 2>&1
	{ echo "Mismatch, 30 samples"; \
	  echo "===================="; \
	  echo; \
	  echo "Made by \`\`make mismatch-30\`\`: the filter bench on the extracted core and the offset bench on"; \
	  echo "the extracted OTA, 30 fixed-seed mismatch samples at tt and at ss_cold, as signoff sim tabled"; \
	  echo "them, at commit $$(git rev-parse --short HEAD)."; \
	  echo; \
	  echo "::"; \
	  echo; \
	  sed 's/^/    /' $(MISMATCH_DIR)/filter_tt/spec/table.md; \
	  echo; \
	  sed 's/^/    /' $(MISMATCH_DIR)/filter_ss_cold/spec/table.md; \
	  echo; \
	  sed 's/^/    /' $(MISMATCH_DIR)/offset/spec/table.md; \
	} > doc/tables/mismatch_30.rst
	cat doc/tables/mismatch_30.rst
