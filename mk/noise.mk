NOISE_DIR := build/noise_check

.PHONY: noise-check

# the sampled estimate against a transient with seeded noise at the ota inputs, schematic, tt
noise-check:
	@mkdir -p $(NOISE_DIR)
	$(SIGNOFF) sim --schematic $(CONFIG) noise_check_held --corner tt --samples 0 -j 1 --out $(NOISE_DIR)/held \
	    > $(NOISE_DIR).held.txt
	$(SIGNOFF) sim --schematic $(CONFIG) noise_check --corner tt --samples 0 -j 1 --out $(NOISE_DIR)/transient \
	    > $(NOISE_DIR).transient.txt
	@grep -Eq 'out_noise_uvrms=[0-9.eE+-]+' $(NOISE_DIR).held.txt || { echo "noise-check: no estimate"; exit 1; }
	@grep -Eq 'out_noise_uvrms=[0-9.eE+-]+' $(NOISE_DIR).transient.txt || { echo "noise-check: no transient figure"; exit 1; }
	@echo "estimate:  $$(grep -Eo 'out_noise_uvrms=[0-9.eE+-]+' $(NOISE_DIR).held.txt)"
	@echo "transient: $$(grep -Eo 'out_noise_uvrms=[0-9.eE+-]+' $(NOISE_DIR).transient.txt)"
