.PHONY: gmid ota-recheck test-ota

gmid:
	tclsh tools/gmid.tcl tt

ota-recheck:
	tclsh tools/ota_recheck.tcl

test-ota:
	tclsh tests/test_gmid.tcl
	tclsh tests/test_ota_recheck.tcl
