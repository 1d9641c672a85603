# nicktrim: netlists, layouts and sign-off of the discriminator sub-path

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CELLS := ota integrator_network integrator
# cells with a layout generator in layout/
DRAWN := ota

NETLISTS := $(CELLS:%=build/cells/%.spice)
LAYOUTS := $(DRAWN:%=build/gds/%.gds)

.PHONY: all tables bench-tables netlists cells layouts test unit clean
.SECONDARY:

all: tables netlists layouts

# gm/ID tables of the HV devices at every corner of the limits file
tables: build/tables/done

build/tables/done: bin/nicktrim nicktrim/tables.tcl nicktrim/limits.tcl nicktrim/ngspice.tcl signoff/subpath.limits.toml
	tclsh bin/nicktrim tables
	touch $@

bench-tables:
	rm -rf build/tables
	/usr/bin/time -f "tables, all corners: %e s wall, %U s user and %S s system CPU" tclsh bin/nicktrim tables > /dev/null

# netlists from the sizes; `make cells` copies them over the committed ones
netlists: $(NETLISTS)

build/cells/%.spice: design/sizes.tcl design/topology/%.tcl bin/nicktrim nicktrim/sizes.tcl nicktrim/netlist.tcl
	@mkdir -p $(@D)
	tclsh bin/nicktrim netlist $* -o $@

cells: $(NETLISTS)
	cp $(NETLISTS) cells/

# layouts: Magic draws, KLayout adds what Magic leaves out
layouts: $(LAYOUTS)

# Magic reads an old CELL.mag from its folder, so each cell starts in an empty one
build/layout/%.gds: layout/%.tcl design/sizes.tcl design/topology/%.tcl nicktrim/sizes.tcl nicktrim/netlist.tcl
	rm -rf build/layout/$*
	@mkdir -p build/layout/$*
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log
	cp build/layout/$*/$*.gds $@

build/gds/%.gds: build/layout/%.gds layout/fixup.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/fixup.py $< $@

# tests, then sign-off; the pending list is printed whatever the verdict
test: all
	tclsh tests/all.tcl
	status=0; signoff run signoff/subpath.toml || status=$$?; \
	echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

unit:
	tclsh tests/all.tcl

clean:
	rm -rf build
