NOISE_DIR := build/noise_check

.PHONY: noise-check

# the sampled estimate against a transient with seeded noise at the ota inputs, schematic, tt;
# both sides get the sources that .noise of each held ota gives
noise-check:
	@mkdir -p $(NOISE_DIR)
	$(SIGNOFF) sim --schematic $(CONFIG) noise_sources --corner tt --samples 0 -j 1 --out $(NOISE_DIR)/sources \
	    > $(NOISE_DIR).sources.txt
	tclsh tools/noise_sources.tcl at $(NOISE_DIR).sources.txt > $(NOISE_DIR).at
	$(SIGNOFF) sim --schematic $(CONFIG) noise_check_held --corner tt --samples 0 -j 1 --out $(NOISE_DIR)/held \
	    $$(cat $(NOISE_DIR).at) > $(NOISE_DIR).held.txt
	$(SIGNOFF) sim --schematic $(CONFIG) noise_check --corner tt --samples 0 -j 1 --out $(NOISE_DIR)/transient \
	    $$(cat $(NOISE_DIR).at) > $(NOISE_DIR).transient.txt
	@grep -Eq 'out_noise_uvrms=[0-9.eE+-]+' $(NOISE_DIR).held.txt || { echo "noise-check: no estimate"; exit 1; }
	@grep -Eq 'out_noise_uvrms=[0-9.eE+-]+' $(NOISE_DIR).transient.txt || { echo "noise-check: no transient figure"; exit 1; }
	@echo "sources:   $$(cat $(NOISE_DIR).at)"
	@echo "estimate:  $$(grep -Eo 'out_noise_uvrms=[0-9.eE+-]+' $(NOISE_DIR).held.txt)"
	@echo "transient: $$(grep -Eo 'out_noise_uvrms=[0-9.eE+-]+' $(NOISE_DIR).transient.txt)"
