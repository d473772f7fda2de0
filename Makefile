# ------------------------------------------------------------------------------
# Makefile  build, run and sign off the vco12 macro
# ------------------------------------------------------------------------------

TCLSH          ?= tclsh
MAGIC          ?= magic
MAGICRC        := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG         := signoff/vco12.toml
CROSSINGS_JOBS ?= 4

.PHONY: all build netlist logic layout picture isolbox main test unit signoff pending crossings clean

all: build

# ------------------------------------------------------------------ build

build: netlist logic

netlist:
	$(TCLSH) scripts/netlist.tcl

logic:
	$(TCLSH) scripts/logic.tcl

# ------------------------------------------------------------------ layout

layout:
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/vco_core.tcl > build/layout/magic.log 2>&1
	@grep '^layout:' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }

picture: layout
	$(TCLSH) scripts/picture.tcl

isolbox: build layout
	$(TCLSH) scripts/isolbox.tcl

# ------------------------------------------------------------------ runs

main: build layout
	$(TCLSH) scripts/main.tcl

unit:
	$(TCLSH) tests/run.tcl

signoff: build layout
	signoff run $(CONFIG)

pending:
	$(TCLSH) scripts/pending.tcl

crossings: build layout
	$(TCLSH) scripts/crossings.tcl $(CROSSINGS_JOBS)

test: build layout
	$(TCLSH) scripts/test.tcl

clean:
	rm -rf build
