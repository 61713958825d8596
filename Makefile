# ==============================================================================
# Makefile                 Steps of the bandgap flow
# ==============================================================================
# Each step reads only what an earlier one wrote. Step 8 (datasheet) and the
# Verilog-A view of step 6 are not built yet and stand in signoff/pending.

BUKREF  = bin/bukref
SPEC    = spec/bandgap.tcl
CONFIG  = signoff/bandgap.toml
LEAVES  = $(wildcard layout/leaf/*.mag)
TOOL    = $(wildcard tcl/bukref/*.tcl) $(BUKREF)

.PHONY: all extract fit size explore netlist opamp layout views rules signoff test unit commit-views lock clean

all: signoff

# ------------------------------------------------------------------------------
# Steps 1 and 2: kit runs and fits
# ------------------------------------------------------------------------------

extract: build/extract/done

build/extract/done: $(SPEC) $(TOOL)
	$(BUKREF) extract --spec $(SPEC)
	touch $@

# The fit goes to build/kit, where sign-off compares it with the committed
# kit file that the sizing reads. make commit-views copies it over.
fit: build/kit/sg13g2.tcl

build/kit/sg13g2.tcl: build/extract/done
	$(BUKREF) fit --spec $(SPEC) --out $@

# ------------------------------------------------------------------------------
# Step 3: sizing
# ------------------------------------------------------------------------------
# The sizing writes the chosen M into the spec file, which the layout reads.

size: build/size/bandgap.tcl

build/size/bandgap.tcl: $(SPEC) kit/sg13g2.tcl $(TOOL)
	$(BUKREF) size --spec $(SPEC)

# The search over resistor types and corners, outside CI
explore: kit/sg13g2.tcl
	$(BUKREF) explore --spec $(SPEC)

# ------------------------------------------------------------------------------
# Step 4: netlist and benches
# ------------------------------------------------------------------------------
# Written to build/, where sign-off compares them with the committed copies
# that its benches simulate. make commit-views copies them over.

netlist: build/netlist/bukref_bandgap.spice

build/netlist/bukref_bandgap.spice: build/size/bandgap.tcl $(TOOL)
	$(BUKREF) netlist --spec $(SPEC)

# The op-amp's own open-loop bench at the three corners, outside sign-off
opamp: netlist
	$(BUKREF) opamp --spec $(SPEC)

# ------------------------------------------------------------------------------
# Step 5: layout
# ------------------------------------------------------------------------------

CELLS = bukref_qarray bukref_rppd_array bukref_rsil_row bukref_opamp bukref_startup bukref_bandgap

layout: $(CELLS:%=build/gds/%.gds)

$(CELLS:%=build/gds/%.gds) build/netlist/bukref_qarray.spice: build/size/bandgap.tcl build/size/opamp.tcl $(LEAVES) $(TOOL) layout/extblock.py
	$(BUKREF) layout --spec $(SPEC)

# The project's own scripts for LU.b and the wide-line spacing rules, on
# every built cell, with the kit's layer properties
LAYERS = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

rules: layout
	@status=0; \
	for cell in $(CELLS); do \
		python3 checks/lu_b.py build/gds/$$cell.gds $(LAYERS) || status=1; \
		python3 checks/wide_spacing.py build/gds/$$cell.gds $(LAYERS) || status=1; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Step 6: views
# ------------------------------------------------------------------------------
# The LEF goes to build/lef, where sign-off compares it with the committed
# copy. make commit-views copies it over.

LEF_CELL = bukref_bandgap

views: build/lef/$(LEF_CELL).lef

build/lef/$(LEF_CELL).lef: build/gds/$(LEF_CELL).gds build/netlist/bukref_bandgap.spice layout/npn_paths.py $(TOOL)
	$(BUKREF) views --spec $(SPEC)

# ------------------------------------------------------------------------------
# Step 7: sign-off
# ------------------------------------------------------------------------------

signoff: fit netlist layout views
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
# The tool's own tests, then the steps, then one whole sign-off pass. Every
# stage is run and tallied, and the target fails if any stage failed.

test:
	@rm -rf build/test && mkdir -p build/test
	@tests/stage unit    tclsh tests/all.tcl -results build/test/results
	@tests/stage extract $(BUKREF) extract --spec $(SPEC)
	@tests/stage fit     $(BUKREF) fit --spec $(SPEC) --out build/kit/sg13g2.tcl
	@tests/stage size    $(BUKREF) size --spec $(SPEC)
	@tests/stage netlist $(BUKREF) netlist --spec $(SPEC)
	@tests/stage layout  $(BUKREF) layout --spec $(SPEC)
	@tests/stage views   $(BUKREF) views --spec $(SPEC)
	@tests/stage rules   $(MAKE) --no-print-directory rules
	@tests/stage signoff signoff run $(CONFIG)
	@tests/tally

unit:
	tclsh tests/all.tcl

# ------------------------------------------------------------------------------
# Developers' targets
# ------------------------------------------------------------------------------

# Copy the rebuilt views over the committed ones, after a deliberate change
commit-views: fit netlist layout views
	cp build/kit/sg13g2.tcl kit/sg13g2.tcl
	cp build/netlist/bukref_qarray.spice netlist/bukref_qarray.spice
	cp build/netlist/bukref_bandgap.spice netlist/bukref_bandgap.spice
	mkdir -p benches
	cp build/benches/* benches/
	mkdir -p lef
	cp build/lef/$(LEF_CELL).lef lef/

# Copy the locked specification into the project
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
