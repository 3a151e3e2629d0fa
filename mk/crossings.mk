# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges.
# Outside CI: about half an hour on two cores.

.PHONY: crossings

crossings: build
	tclsh scripts/crossings.tcl
