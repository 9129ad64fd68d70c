# Stand-in Makefile of a study and its report, for tests/current.test
JOBS ?= 4
STAMP := $(shell echo stand-in)

.PHONY: report study FORCE

build/spice/cell.spice: cells/cell/cell.sch
	mkdir -p build/spice && cp $< $@

build/extracted/cell.spice: build/spice/cell.spice
	mkdir -p build/extracted && cp $< $@

build/study/invariant/results.txt: build/extracted/cell.spice study/run.tcl tcl/lib.tcl
	tclsh study/run.tcl -samples 200 -jobs $(JOBS) -out $@

build/study/%/sweep.txt: build/extracted/cell.spice study/run.tcl
	tclsh study/run.tcl sweep -out $@

study: build/study/invariant/results.txt build/study/feet/sweep.txt build/spice/cell.spice | lib/cell.lib
	tclsh study/run.tcl check

report: study doc/notes.txt
	tclsh study/run.tcl report -out doc/report.md
