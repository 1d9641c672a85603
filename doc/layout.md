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

## Extracted net pairs

`tclsh bin/nicktrim pairs CELL NETLIST` reads a cell's extracted netlist, as the sign-off run leaves it in build/signoff/subpath/netlists/, and prints the parasitic capacitance of the nets that design/pairs.tcl names for the cell. A net's figure is the sum of every extracted C element on it, to vss and to each other net. Devices stay out: the cap_cmim plates, rppd bars and transistors are instances of the kit's subcircuits, and a MOS keeps its gate capacitance inside its model. This matters on the summing nodes, where one side of the OTA's input pair alone holds about 126 fF of gate capacitance (design review B3). The netlist is flat and keeps the schematic's names, so inside the integrator the OTA's x1a is xota_x1a and its inputs are sump and sumn.

| key in design/pairs.tcl | row printed | aim |
| --- | --- | --- |
| pairs | both nets' figures and their ratio, the larger over the smaller minus one | 5 % or less |
| quiet | the net's figure | none |
| summing | the summing node's figure | 35 fF or less |
| clocks, coupling | each clock's coupling to both nets of each pair in coupling, and the difference | under 0.05 fF |

The aims belong to the layout and are not signoff limits. A figure that misses its aim gets the verdict miss and is named on the last line, and the command still exits 0, so that every cell is printed. With `--strict` a miss fails, which the tests use. The command fails on anything it cannot read: a missing netlist, a net on no extracted capacitor, a line that is not a capacitor, device or subcircuit line, a C element whose value is not a plain number of farads (a MIM written as a C element with its model, for example), or a netlist without a capacitor. `--band CENTRE HALF` (in fF) fails each summing node that lies more than HALF from CENTRE, with or without `--strict`. The band is meant to come from the summing-node target in design/targets.tcl, and no cell has one yet.

`make pairs` runs the check on every netlist of the last sign-off run, and `make test` runs it after signoff without changing signoff's exit status.

These are the figures of the layouts that `make` draws today, from `signoff run signoff/subpath.toml --only drc,lvs,pex` followed by `make pairs`. Capacitances are in fF.

| cell | pair | a | b | ratio | verdict |
| --- | --- | --- | --- | --- | --- |
| ota | outp, outn | 22.324 | 26.089 | 16.86 % | miss |
| ota | x1a, x1b | 41.595 | 43.650 | 4.94 % | met |
| ota | sensep, sensen | 13.311 | 19.261 | 44.70 % | miss |
| integrator_network | sump, sumn | 35.424 | 34.919 | 1.45 % | met |
| integrator_network | inp, inn | 1.465 | 2.638 | 80.07 % | miss |
| integrator_network | outp, outn | 56.835 | 56.671 | 0.29 % | met |
| integrator | sump, sumn | 59.001 | 54.229 | 8.80 % | miss |
| integrator | inp, inn | 2.898 | 4.418 | 52.48 % | miss |
| integrator | outp, outn | 96.981 | 103.622 | 6.85 % | miss |
| integrator | xota_x1a, xota_x1b | 41.595 | 43.650 | 4.94 % | met |

The OTA's quiet nets carry 13.061 fF (inp) and 13.270 fF (inn). The summing nodes carry 35.424 and 34.919 fF in the network alone, where sump misses the 35 fF aim, and 59.001 and 54.229 fF in the integrator, where both miss it.

| cell | clock | to sump and sumn | imbalance | to inp and inn | imbalance |
| --- | --- | --- | --- | --- | --- |
| integrator_network | rst | 0.320, 0.320 | 0.0001 | 0, 0 | 0 |
| integrator_network | rstb | 0.389, 0.390 | 0.0003 | 0.023, 0.040 | 0.0169 |
| integrator | rst | 0.320, 0.320 | 0.0001 | 0.079, 0.041 | 0.0378 |
| integrator | rstb | 0.389, 0.390 | 0.0003 | 0.087, 0.136 | 0.0493 |

Every clock imbalance is under its 0.05 fF aim, the integrator's rstb to its inputs by only 0.7 aF.
