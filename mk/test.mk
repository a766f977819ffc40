KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_DIR := build/logic

.PHONY: logic logic-sim buffer-dc

logic: $(LOGIC_DIR)/testctl.spice $(LOGIC_DIR)/testctl.vvp

# the rtl for d_cosim in the long whole-circuit benches
$(LOGIC_DIR)/testctl.vvp: logic/timescale.sv logic/testctl.sv
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $@ logic/timescale.sv logic/testctl.sv

$(LOGIC_DIR)/testctl.json: logic/testctl.sv logic/synth.tcl
	mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp yosys -q -l $(LOGIC_DIR)/synth.log -c logic/synth.tcl

$(LOGIC_DIR)/testctl.spice: $(LOGIC_DIR)/testctl.json logic/spice_netlist.tcl
	tclsh logic/spice_netlist.tcl $< $(KIT_CELLS) $@

logic-sim: logic/testctl.sv logic/testctl_tb.sv
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/testctl_tb.vvp logic/testctl.sv logic/testctl_tb.sv
	vvp -n $(LOGIC_DIR)/testctl_tb.vvp

# test buffer input range at the slow cold corner, recorded as a table
BUFFER_DC_LOG := build/signoff/corbi.sim.buffer_dc/spec/buffer_dc/ss_cold/run.log

buffer-dc:
	$(SIGNOFF) sim $(CONFIG) buffer_dc --corner ss_cold
	@mkdir -p doc/tables
	@grep -Eq '^tail_margin_v *= *[-0-9.eE+]+( |$$)' $(BUFFER_DC_LOG) || { echo "buffer-dc: no tail_margin_v in $(BUFFER_DC_LOG)"; exit 1; }
	{ echo "Test buffer DC sweep"; \
	  echo "===================="; \
	  echo; \
	  echo "Schematic, made by \`\`make buffer-dc\`\` (bench buffer_dc at ss_cold, input 0.3 V to 0.9 V)."; \
	  echo; \
	  echo "=========================== ============"; \
	  echo "figure                      value"; \
	  echo "=========================== ============"; \
	  grep -E '^(tail_margin_v|tail_margin_wide_v|dc_gain_error_pct|dc_gain_error_wide_pct|offset_mv) *=' $(BUFFER_DC_LOG) \
	    | awk '{ sub(/ *= */, " "); printf "%-27s %.4g\n", $$1, $$2 }'; \
	  echo "=========================== ============"; \
	} > doc/tables/buffer_dc.rst
	cat doc/tables/buffer_dc.rst

# the benches of the rows logic_bench, logic_reset, flow_slack and flow_violations, outside signoff
.PHONY: logic-bench logic-reset flow

logic-bench:
	tclsh tools/icarus_bench.tcl failures logic/corbi_tb.f +model_params=model/nominal.params

logic-reset:
	tclsh tools/icarus_bench.tcl unknown_outputs logic/testctl_reset_tb.f

flow:
	tclsh tools/testctl_flow.tcl
