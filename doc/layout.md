# Layout library

Every cell is drawn in Magic by a script under layout/ that sources layout/library.tcl. The script names the cell's net classes and its rows of device groups, top to bottom, and calls `::layout::finish`. The library plans each group, places the rows, routes the channels between them, labels the ports on their tracks, and writes the GDS and a placement report into build/layout/CELL/. The OTA's whole script is its floorplan:

    ::layout::begin ota
    set ::layout::quiet {inp inn}
    set ::layout::heavy {vdd vss outp outn}
    ::layout::row out {{mos p {m6a m5 m6b}}}
    ::layout::row input {{mos p {mc1 mc5}} {centroid p {m1a m1b}} {mos p {mb2 mc2}}}
    ...
    ::layout::finish

layout/library.tcl holds the library's settings and sources its sections, one file each: plan.tcl (planning without Magic: array orders, rails, track order), paint.tcl (boxes, wires, cuts and clearances), kit.tcl (the kit's generated cells), groups.tcl (group plans and their drawing), route.tcl (the floorplan, the channels and the router) and report.tcl (the placement report and the GDS).

Sizes come from design/sizes.tcl and each entry's nets from design/topology/CELL.tcl, so a new sizing redraws the cell. `::layout::begin` takes `-sizes`, `-topology` and `-output` for the test cells in tests/cases/layout.

## Groups

| group | drawing |
| --- | --- |
| `mos KIND NAMES` | every unit of each entry in turn, in one p-tap (NMOS) or n-tap ring (PMOS, inside its n-well) |
| `centroid KIND NAMES` | a common-centroid array of the entries in one ring, with a dummy at each end |
| `tgate {NMOS PMOS}` | a transmission gate: the NMOS in its p-tap ring and the PMOS in its n-tap ring and n-well, side by side |
| `res SIDE NAMES` | each entry's bars stacked and joined end to end in a p-tap ring |
| `resarray NAMES` | unit bars of equal size in a snake, with a tap on every junction and a dummy bar at each end |
| `cap SIDE NAMES` | each entry's plates side by side, joined on Metal5 and TopMetal1 |
| `caprow NAMES ?DUMMIES? ?FACING?` | one plate a name in the order given, each with its own pads, a dummy plate at each end on the nets in DUMMIES (vss unless given), pads facing up or down |
| `cell NAME ?MAP?` | a finished child cell, read from its GDS, with MAP renaming its pins' nets to the parent's |

A common-centroid array takes an entry of several units unit by unit. An odd count of units is drawn as twice as many units of half the width, and a single unit as two one-finger halves of its whole width, so every entry has an even count. The order is mirror-symmetric: the first half takes the entries in turn and the second half is the first reversed. For m3a, m3b, m4a and m4b that gives m3a m3b m4a m4b m4b m4a m3b m3a, and every entry's centroid lies at the array's centre. The dummies copy the end element and have all four terminals on the rail of their own type (vss for NMOS, vdd for PMOS), so signoff drops them from LVS. Devices in an array are centred on the row's centre line, so elements of different widths keep a common centroid in y as well. LVS adds the widths of parallel devices of one length, so a split unit compares with the schematic's single device.

The dummy bars of a resistor array have both heads joined to the ring on Metal1, and every junction of the snake reaches out on Metal1 as a terminal of its own. The DAC's ladder needs these taps.

## Routing

A channel lies between two rows, with one horizontal Metal3 track a net. Terminals rise or drop to their track on vertical Metal4 stubs, and a net found in more than one channel is joined by Metal4 risers. Within a channel the tracks go in class order from the top: noisy nets (clocks and switch gates), the supplies, the other nets, then the quiet nets (summing nodes, amplifier and comparator inputs). When a channel holds a noisy and a quiet net but no supply, a vss shield is added between them, spanning the channel. Within a class, a net with more of its groups above the channel takes a higher track, so that fewer stubs cross.

A cell names the nets it pins on an edge with `::layout::pins top NETS` or `::layout::pins bottom NETS`. Each edge then has a channel of its own, whose tracks run only a few microns past the risers that reach them, and whose order puts a supply on the outer side, so that a parent's tracks never lie beside a clock or a summing node of the child. An edge that carries clocks gets both supplies, one on each side of the clocks. `::layout::toward up NETS` (or down) sends a net's terminals to the channel on that side of their row, the edge's included, which keeps a switch's clock stubs from running down beside its own summing node. The router keeps a clock's Metal4 stub 2 um from a summing node's wherever they run side by side, and two quiet tracks 1.6 um apart. A row of plates keeps Metal4 out from under its plates and leaves room beside them for risers.

The source and drain bars of a drawn device on a heavy net (one that carries more than 100 uA) take two cuts at every via to the track, and the heavy net's tracks are 0.72 um wide. Gates, rings and dummies carry no current and take one cut. A stub that finds no room on its terminal may jog along its Metal2 bar by up to 1.5 um. A failed stub names the routed shapes around it.

## Placement report and checks

build/layout/CELL/placement.txt lists each group with its type, each MOS with its group, label, kind, diffusion centre, width and nets, each track with its channel, net, height and class, the pins, the cell's bounds and its routed shapes. `make` runs `tclsh bin/nicktrim placement` on it after Magic. It checks that the width-weighted centroids of every a/b pair in a centroid group agree within the 5 nm grid, that every dummy is on its own rail, and that no noisy track lies directly beside a quiet one. tests/layout.test draws small planted floorplans from tests/cases/layout in Magic and checks them with Magic's DRC and these checks:

- An NMOS pair of three units a side, drawn as six halves.
- The same pair in an unmirrored order, which must fail its centroid.
- The same pair with its dummies on vdd, which must fail.
- A transmission gate over a tapped resistor string, with the clocks rst and rstb and the summing node sum in one channel.
- The same cell with the quiet tracks put straight after the noisy ones, which must fail.

## Cells inside cells

Magic's IHP technology has no EXTBlock layer, so layout/fixup.py adds it over the rppd poly of each cell's GDS (build/gds/CELL.gds). A parent cell places a finished child with a `cell` group. The library reads the child's GDS read-only with `::layout::child CELL PATH`, so Magic copies the child's records, EXTBlock included, into the parent's GDS, and fixup.py adds EXTBlock only where it is still missing (tests/child.test). The child's placement report gives its bounds, its pins and its routed shapes. The shapes become obstacles for the parent's router, and the pins become terminals on the child's edge tracks. A pin that faces an edge of the parent with no track of its net is left out when the child pins that net on its other side as well. The integrator is built this way from the OTA and its network (doc/integrator.md, Layout).
