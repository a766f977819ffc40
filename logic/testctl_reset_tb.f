logic/timescale.sv
logic/testctl.sv
logic/testctl_reset_tb.sv
