logic/timescale.sv
logic/testctl.sv
model/biquad.sv
model/testpath.sv
model/corbi.sv
logic/corbi_tb.sv
