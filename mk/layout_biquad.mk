MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC)
LAYOUT_DIR := build/layout

.PHONY: layout layout-sc-network layout-biquad layout-png

layout: $(LAYOUT_DIR)/sc_network.gds $(LAYOUT_DIR)/biquad.gds

layout-sc-network: $(LAYOUT_DIR)/sc_network.gds

# magic leaves its scratch files in the working folder, so it runs inside build/layout
$(LAYOUT_DIR)/sc_network.gds: layout/sc_network.tcl layout/draw.tcl layout/placement.tcl layout/body_ties.tcl \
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

# pictures for the layout notes, drawn from the built GDS
layout-png: $(LAYOUT_DIR)/sc_network.gds $(LAYOUT_DIR)/biquad.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT_DIR)/sc_network.gds doc/sc_network_layout.png 800
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT_DIR)/biquad.gds doc/biquad_layout.png 900
