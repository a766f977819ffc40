CORBI filter with the test controller's gates, for its CPU time
.include benches/fixture.spice
.include circuit/biquad.spice
.include circuit/corbi.spice
.include benches/gates.spice
.include benches/filter_body.spice
.end
