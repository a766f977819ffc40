MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC)
LAYOUT_DIR := build/layout

.PHONY: layout layout-sc-network layout-biquad layout-png

layout: $(LAYOUT_DIR)/sc_network.gds $(LAYOUT_DIR)/biquad.gds

layout-sc-network: $(LAYOUT_DIR)/sc_network.gds

# magic leaves its scratch files in the working folder, so it runs inside build/layout
$(LAYOUT_DIR)/sc_network.gds: layout/sc_network.tcl layout/draw.tcl layout/placement.tcl \
		tools/sc_network_parts.tcl tools/filter_coefficients.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/sc_network.mag $@
	cd $(LAYOUT_DIR) && $(MAGIC) $(CURDIR)/layout/sc_network.tcl < /dev/null > sc_network.log 2>&1 \
	    || { tail -20 sc_network.log; exit 1; }
	@grep -E '^sc_network:' $(LAYOUT_DIR)/sc_network.log
	@test -s $@ || { rm -f $@; echo "layout: $@ was not written"; exit 1; }

layout-biquad: $(LAYOUT_DIR)/biquad.gds

$(LAYOUT_DIR)/biquad.gds: layout/biquad.tcl layout/draw.tcl $(LAYOUT_DIR)/ota.gds $(LAYOUT_DIR)/sc_network.gds
	rm -f $@
	cd $(LAYOUT_DIR) && $(MAGIC) $(CURDIR)/layout/biquad.tcl < /dev/null > biquad.log 2>&1 \
	    || { tail -20 biquad.log; exit 1; }
	@grep -E '^biquad_core:' $(LAYOUT_DIR)/biquad.log
	@test -s $@ || { rm -f $@; echo "layout: $@ was not written"; exit 1; }

# every tap ring traced on metal to its supply; LVS merges taps through the substrate and cannot see a lost via
.PHONY: ring-ties
ring-ties: $(LAYOUT_DIR)/ota.gds $(LAYOUT_DIR)/sc_network.gds tools/ring_ties.py
	@status=0; \
	for cell in ota sc_network; do \
	    case $$cell in ota) wells="--well tail";; *) wells="";; esac; \
	    python3 tools/ring_ties.py $(LAYOUT_DIR)/$$cell.gds $$wells > $(LAYOUT_DIR)/$$cell.rings || { status=1; continue; }; \
	    sed "s/^/$$cell: /" $(LAYOUT_DIR)/$$cell.rings; \
	    grep -q '^untied_rings = 0$$' $(LAYOUT_DIR)/$$cell.rings || status=1; \
	done; exit $$status

# pictures for the layout notes, drawn from the built GDS
layout-png: $(LAYOUT_DIR)/sc_network.gds $(LAYOUT_DIR)/biquad.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT_DIR)/sc_network.gds doc/sc_network_layout.png 800
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT_DIR)/biquad.gds doc/biquad_layout.png 900
