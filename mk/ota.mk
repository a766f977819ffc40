.PHONY: gmid ota-recheck ota-variants test-ota

gmid:
	tclsh tools/gmid.tcl tt

ota-recheck:
	tclsh tools/ota_recheck.tcl

# the simulated views of ota, written from circuit/ota.spice
ota-variants:
	tclsh tools/ota_variants.tcl

test-ota:
	tclsh tests/test_gmid.tcl
	tclsh tests/test_ota_recheck.tcl
	tclsh tests/test_ota_variants.tcl
