SWITCH_DIR := build/switch_sweep
SWITCH_FIGURES := ron_kohm ron_c_ns ron_k1_kohm ron_k4_kohm ron_k5_kohm ron_k6_kohm ron_k2_kohm ron_c_k2_ns unit_ff

.PHONY: filter-coefficients sc-network switch-sweep

filter-coefficients:
	tclsh tools/filter_coefficients.tcl

sc-network:
	tclsh tools/sc_network_netlist.tcl

# on-resistance of the signal gates at tt, ss_cold and ss at 125 C, recorded as a table
switch-sweep:
	@mkdir -p $(SWITCH_DIR) doc/tables
	$(SIGNOFF) sim --schematic $(CONFIG) switch_sweep --corner tt > $(SWITCH_DIR)/tt.txt
	$(SIGNOFF) sim --schematic $(CONFIG) switch_sweep --corner ss_cold > $(SWITCH_DIR)/ss_cold.txt
	$(SIGNOFF) sim --schematic $(CONFIG) switch_sweep --corner ss_cold --at temp=125 > $(SWITCH_DIR)/ss_hot.txt
	@for run in tt ss_cold ss_hot; do \
	    grep -Eq 'ron_c_ns=[-0-9.eE+]+' $(SWITCH_DIR)/$$run.txt || { echo "switch-sweep: no ron_c_ns in $(SWITCH_DIR)/$$run.txt"; exit 1; }; \
	done
	{ echo "Switch on-resistance sweep"; \
	  echo "=========================="; \
	  echo; \
	  echo "Schematic, made by \`\`make switch-sweep\`\` (bench switch_sweep, signal level 0.25 V to 0.95 V,"; \
	  echo "worst point of the sweep). The ss, 125 C run is ss_cold with the temperature moved to 125 C."; \
	  echo; \
	  echo "================= ======== ======== ======== ======== ======== ======== ======== ======== ======="; \
	  echo "run               ron_kohm ron_c_ns k1_kohm  k4_kohm  k5_kohm  k6_kohm  k2_kohm  k2_c_ns  unit_ff"; \
	  echo "================= ======== ======== ======== ======== ======== ======== ======== ======== ======="; \
	  for run in tt ss_cold ss_hot; do \
	    case $$run in tt) label="tt";; ss_cold) label="ss, 1.62 V, -40 C";; ss_hot) label="ss, 1.62 V, 125 C";; esac; \
	    sed -n '1s/^[^:]*: //p' $(SWITCH_DIR)/$$run.txt | tr ',' '\n' | sed 's/^ *//' \
	      | awk -F= -v label="$$label" -v order="$(SWITCH_FIGURES)" \
	        'BEGIN { n = split(order, keys, " ") } { value[$$1] = $$2 } \
	         END { line = sprintf("%-17s", label); for (i = 1; i <= n; i++) line = line sprintf(" %-8.4g", value[keys[i]]); print line }'; \
	  done; \
	  echo "================= ======== ======== ======== ======== ======== ======== ======== ======== ======="; \
	} > doc/tables/switch_sweep.rst
	cat doc/tables/switch_sweep.rst
