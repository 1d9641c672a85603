# nicktrim: netlists, layouts and sign-off of the discriminator sub-path

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CELLS := ota integrator_network reset_driver integrator dac
# cells with a layout generator in layout/, children before parents
DRAWN := ota integrator_network reset_driver integrator

# sizes that the netlists and layouts are drawn from: the fresh ones by
# default, so that one make after a changed target gives the new block
SIZES ?= build/design/sizes.tcl

NETLISTS := $(CELLS:%=build/cells/%.spice)
LAYOUTS := $(DRAWN:%=build/gds/%.gds)

.PHONY: FORCE all tables bench-tables sizes update-sizes netlists cells layouts test unit pairs clean
.SECONDARY:
.DELETE_ON_ERROR:

all: tables sizes netlists layouts

# gm/ID tables of the HV devices at every corner of the limits file
tables: build/tables/done

# every corner of the configuration, because the sizing holds its margins
# at the crossings too
build/tables/done: bin/nicktrim nicktrim/tables.tcl nicktrim/limits.tcl nicktrim/ngspice.tcl signoff/subpath.limits.toml signoff/subpath.toml
	tclsh bin/nicktrim tables --limits signoff/subpath.toml
	touch $@

bench-tables:
	rm -rf build/tables
	/usr/bin/time -f "tables, all corners: %e s wall, %U s user and %S s system CPU" tclsh bin/nicktrim tables --limits signoff/subpath.toml > /dev/null

# the name of the sizes file, rewritten only when it changes, so that a
# build from other sizes redraws whatever their dates
build/sizes.path: FORCE
	@mkdir -p $(@D)
	@echo '$(SIZES)' | cmp -s - $@ || echo '$(SIZES)' > $@

FORCE:

# netlists from the sizes; `make cells` copies them over the committed ones
netlists: $(NETLISTS)

build/cells/%.spice: $(SIZES) build/sizes.path design/topology/%.tcl bin/nicktrim nicktrim/number.tcl nicktrim/sizes.tcl nicktrim/netlist.tcl
	@mkdir -p $(@D)
	tclsh bin/nicktrim netlist $* -sizes $(SIZES) -o $@

# the DAC's legs are joined to their bits by its table
build/cells/dac.spice: design/dac_legs.tcl

cells: $(NETLISTS)
	cp $(NETLISTS) cells/

# layouts: Magic draws, KLayout adds what Magic leaves out
layouts: $(LAYOUTS)

LIBRARY := $(addprefix layout/,library.tcl plan.tcl paint.tcl kit.tcl groups.tcl route.tcl report.tcl child.tcl)

# Magic reads an old CELL.mag from its folder, so each cell starts in an
# empty one. Magic goes on after an error in its script and exits 0, so
# layout/run.tcl turns the error into an exit code, and a failed step
# leaves no GDS or placement report of the cell behind.
build/layout/%.gds: layout/%.tcl layout/run.tcl $(LIBRARY) nicktrim/placement.tcl $(SIZES) build/sizes.path design/topology/%.tcl nicktrim/number.tcl nicktrim/sizes.tcl nicktrim/netlist.tcl
	rm -rf build/layout/$* build/gds/$*.gds $@
	@mkdir -p build/layout/$*
	NICKTRIM_SIZES=$(SIZES) LAYOUT_SCRIPT=layout/$*.tcl magic -dnull -noconsole -rcfile $(MAGICRC) layout/run.tcl < /dev/null > build/layout/$*.log 2>&1 \
		|| { grep -h '^layout' build/layout/$*.log >&2; rm -rf build/layout/$*; exit 1; }
	tclsh bin/nicktrim placement build/layout/$*/placement.txt || { rm -rf build/layout/$*; exit 1; }
	cp build/layout/$*/$*.gds $@

# the integrator places the finished OTA, network and driver
build/layout/integrator.gds: build/gds/ota.gds build/gds/integrator_network.gds build/gds/reset_driver.gds

build/gds/%.gds: build/layout/%.gds layout/fixup.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/fixup.py $< $@

# predictions against the operating point, AC and loop gain of the netlists
# that the same sizes give
.PHONY: verify-op
verify-op: tables $(NETLISTS)
	status=0; tclsh bin/nicktrim predict --sizes $(SIZES) || status=$$?; \
	tclsh bin/nicktrim verify --cells build/cells || status=$$?; \
	exit $$status

# sizes from the targets, in build/, sized to a fixed point from the
# committed ones; `make update-sizes` copies them over design/sizes.tcl,
# which signoff's rebuilt check holds them to
sizes: build/design/sizes.tcl

build/design/sizes.tcl: design/targets.tcl design/sizes.tcl build/tables/done bin/nicktrim nicktrim/size.tcl nicktrim/predict.tcl nicktrim/tables.tcl nicktrim/driver.tcl nicktrim/reset.tcl nicktrim/dac.tcl design/topology/dac.tcl
	@mkdir -p $(@D)
	tclsh bin/nicktrim size --sizes design/sizes.tcl -o $@

update-sizes: build/design/sizes.tcl
	cp build/design/sizes.tcl design/sizes.tcl

# tests, then sign-off; the pending list and the extracted pairs are
# printed whatever the verdict, and signoff's status comes first
test: all
	tclsh tests/all.tcl
	$(MAKE) verify-op
	status=0; signoff run signoff/subpath.toml || status=$$?; \
	echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending; \
	$(MAKE) --no-print-directory pairs || { [ $$status -ne 0 ] || status=1; }; \
	exit $$status

# net pairs of every cell that the last sign-off run extracted; a figure
# that misses its aim is printed, and an unreadable netlist fails, as does
# an integrator summing node outside the wiring band that the sizes
# assumed. A cell not laid out yet is simulated from a copy of its
# schematic, which is no extraction and is left out.
EXTRACTED := build/signoff/subpath/netlists
pairs:
	@ls $(EXTRACTED)/*.spice > /dev/null
	@status=0; for netlist in $(EXTRACTED)/*.spice; do \
		case $$netlist in *.schematic.spice) continue ;; esac; \
		cell=$$(basename $$netlist .spice); band=; \
		[ $$cell != integrator ] || band="--targets design/targets.tcl"; \
		tclsh bin/nicktrim pairs $$cell $$netlist $$band || status=1; \
	done; exit $$status

unit:
	tclsh tests/all.tcl

clean:
	rm -rf build
