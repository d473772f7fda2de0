# ------------------------------------------------------------------------------
# Makefile  build, run and sign off the vco12 macro
# ------------------------------------------------------------------------------

TCLSH          ?= tclsh
CONFIG         := signoff/vco12.toml
CROSSINGS_JOBS ?= 4

.PHONY: all build netlist logic main test unit signoff pending crossings clean

all: build

# ------------------------------------------------------------------ build

build: netlist logic

netlist:
	$(TCLSH) scripts/netlist.tcl

logic:
	$(TCLSH) scripts/logic.tcl

# ------------------------------------------------------------------ runs

main: build
	$(TCLSH) scripts/main.tcl

unit:
	$(TCLSH) tests/run.tcl

signoff: build
	signoff run $(CONFIG)

pending:
	$(TCLSH) scripts/pending.tcl

crossings: build
	$(TCLSH) scripts/crossings.tcl $(CROSSINGS_JOBS)

test: build
	$(TCLSH) scripts/test.tcl

clean:
	rm -rf build
