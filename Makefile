# ==============================================================================
# Makefile                 Steps of the bandgap flow
# ==============================================================================
# Each step reads only what an earlier one wrote. Steps 1 to 4 and 6 to 8
# (extract, fit, size, netlist, views, datasheet) are not built yet and stand
# in signoff/pending.

BUKREF  = bin/bukref
SPEC    = spec/bandgap.tcl
CONFIG  = signoff/bandgap.toml
LEAVES  = $(wildcard layout/leaf/*.mag)
TOOL    = $(wildcard tcl/bukref/*.tcl) $(BUKREF)

.PHONY: all layout signoff test unit commit-views lock clean

all: signoff

# ------------------------------------------------------------------------------
# Step 5: layout
# ------------------------------------------------------------------------------

layout: build/gds/bukref_qarray.gds

build/gds/bukref_qarray.gds build/netlist/bukref_qarray.spice: $(SPEC) $(LEAVES) $(TOOL)
	$(BUKREF) layout --spec $(SPEC)

# ------------------------------------------------------------------------------
# Step 7: sign-off
# ------------------------------------------------------------------------------

signoff: layout
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
# The tool's own tests, then the steps, then one whole sign-off pass. Every
# stage is run and tallied, and the target fails if any stage failed.

test:
	@rm -rf build/test && mkdir -p build/test
	@tests/stage unit    tclsh tests/all.tcl -results build/test/results
	@tests/stage layout  $(BUKREF) layout --spec $(SPEC)
	@tests/stage signoff signoff run $(CONFIG)
	@tests/tally

unit:
	tclsh tests/all.tcl

# ------------------------------------------------------------------------------
# Developers' targets
# ------------------------------------------------------------------------------

# Copy the rebuilt views over the committed ones, after a deliberate change
commit-views: layout
	cp build/netlist/bukref_qarray.spice netlist/bukref_qarray.spice

# Copy the locked specification into the project
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
