.PHONY: test-measure
TESTS += test-measure

test-measure:
	tclsh tests/all.tcl
