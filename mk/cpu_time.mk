# design review R10: CPU time of one filter run at ss_cold with kit tie cells (filter) and
# with testctl's synthesised gates (filter_gates), one ngspice thread each, no mismatch samples
CPU_DIR := build/cpu_time

.PHONY: cpu-time cpu-time-gates

# design review R16 and R21: wall time of every run of the last signoff run of corbi.toml
cpu-time:
	tclsh tools/run_times.tcl build/signoff/corbi/spec

cpu-time-gates: logic
	@mkdir -p $(CPU_DIR)
	@for bench in filter filter_gates; do \
	    /usr/bin/time -f "$$bench: %U s user CPU, %e s wall" -o $(CPU_DIR)/$$bench.time \
	        $(SIGNOFF) sim -j 1 --out $(CPU_DIR)/$$bench $(CONFIG) $$bench --corner ss_cold --samples 0 \
	        > $(CPU_DIR)/$$bench.log || { echo "cpu-time: $$bench failed, see $(CPU_DIR)/$$bench.log"; exit 1; }; \
	done
	@cat $(CPU_DIR)/filter.time $(CPU_DIR)/filter_gates.time
