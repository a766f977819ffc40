CORBI filter: 50 kHz, 500 kHz, 2 MHz and 3 MHz tones read where clk starts to rise
.include benches/fixture.spice
.include circuit/biquad.spice
.include circuit/corbi.spice
.include circuit/testctl_ties.spice
.include benches/filter_body.spice
.end
