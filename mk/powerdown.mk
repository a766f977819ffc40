POWERDOWN_DIR := build/powerdown_nodes
POWERDOWN_RUNS := $(POWERDOWN_DIR)/low/spec/powerdown_entry/tt $(POWERDOWN_DIR)/low/spec/powerdown_entry/ss_cold \
    $(POWERDOWN_DIR)/low/spec/powerdown_entry/ff_hot $(POWERDOWN_DIR)/high/spec/powerdown_entry/tt_stop_high_1.0

.PHONY: powerdown-nodes

# every node's range in power-down, entered from normal mode: clk stopped low at each corner,
# and stopped high at tt
powerdown-nodes: logic layout
	rm -rf $(POWERDOWN_DIR)
	$(SIGNOFF) sim $(CONFIG) powerdown_entry --samples 0 -j 2 --out $(POWERDOWN_DIR)/low
	$(SIGNOFF) sim $(CONFIG) powerdown_entry --corner tt --samples 0 -j 1 --at stop_high=1 --out $(POWERDOWN_DIR)/high
	@for run in $(POWERDOWN_RUNS); do \
	    grep -q '^node ' $$run/run.log || { echo "powerdown-nodes: no node levels in $$run/run.log"; exit 1; }; \
	done
	@mkdir -p doc/tables
	{ echo "Made by \`\`make powerdown-nodes\`\` (bench powerdown_entry, extracted core, testctl's RTL). Each"; \
	  echo "cell is a node's least and greatest level in volts from en falling to 40 us later, after 6 us"; \
	  echo "of normal mode with vin 0.3 V below vcm. clk stops low in the first three columns and high"; \
	  echo "in the last. The well rows give the highest level of each input pair's drains above the"; \
	  echo "tail that carries the pair's well."; \
	  echo; \
	  awk -f mk/powerdown_nodes.awk $(addsuffix /run.log,$(POWERDOWN_RUNS)); \
	} > doc/tables/powerdown_nodes.rst
	cat doc/tables/powerdown_nodes.rst
