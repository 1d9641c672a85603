# Layout library

Every cell is drawn in Magic by a script under layout/ that sources layout/library.tcl. The script names the cell's net classes and its rows of device groups, top to bottom, and calls `::layout::finish`. The library plans each group, places the rows, routes the channels between them, labels the ports on their tracks, and writes the GDS and a placement report into build/layout/CELL/. The OTA's whole script is its floorplan:

    ::layout::begin ota
    set ::layout::quiet {inp inn}
    set ::layout::heavy {vdd vss outp outn}
    ::layout::mirror {inp inn outp outn x1a x1b za zb sensep sensen}
    ::layout::strap {vdd vss}
    ::layout::pins top {vdd vss ibias vcm inp inn outp outn sensep sensen}
    ::layout::row strings {{res a {rsa}} {res b {rsb}}}
    ::layout::row input {{cap a {csa}} {centroid p {mb2 m1a m1b mc1 mc2}} {cap b {csb}}}
    ...
    ::layout::finish

layout/library.tcl holds the library's settings and sources its sections, one file each: plan.tcl (planning without Magic: twins, array orders, rails, track order), paint.tcl (boxes, wires, cuts, clearances and the reflection of mirrored groups), kit.tcl (the kit's generated cells), groups.tcl (group plans and their drawing), route.tcl (the floorplan, the channels, the router and the straps) and report.tcl (the placement report and the GDS).

Sizes come from design/sizes.tcl and each entry's nets from design/topology/CELL.tcl, so a new sizing redraws the cell. `::layout::begin` takes `-sizes`, `-topology` and `-output` for the test cells in tests/cases/layout.

## Groups

| group | drawing |
| --- | --- |
| `mos KIND NAMES` | every unit of each entry in turn, in one p-tap (NMOS) or n-tap ring (PMOS, inside its n-well) |
| `centroid KIND NAMES ?OPTIONS?` | a common-centroid array of the entries in one ring, in one line or two, with a dummy at each end of every line |
| `tgate {NMOS PMOS}` | a transmission gate: the NMOS in its p-tap ring and the PMOS in its n-tap ring and n-well, side by side |
| `res SIDE NAMES` | each entry's bars stacked and joined end to end in a p-tap ring |
| `resarray NAMES` | unit bars of equal size in a snake, with a tap on every junction and a dummy bar at each end |
| `cap SIDE NAMES` | each entry's plates side by side, joined on Metal5 and TopMetal1 |
| `caprow NAMES ?DUMMIES? ?FACING?` | one plate a name in the order given, each with its own pads, a dummy plate at each end on the nets in DUMMIES (vss unless given), pads facing up or down |
| `plates SIDE NAME ?OPTIONS?` | one entry's plates as a block of rows, top plates bridged on TopMetal1 and bottom plates joined by one Metal5 sheet, with a single pad of each (below) |
| `cell NAME ?MAP?` | a finished child cell, read from its GDS, with MAP renaming its pins' nets to the parent's |

The dummy bars of a resistor array have both heads joined to the ring on Metal1, and every junction of the snake reaches out on Metal1 as a terminal of its own. The DAC's ladder needs these taps.

A block of plates is as near square as its count allows (two rows of two for four plates, three rows of two for six), unless the options give `rows N`. Its pads face down unless `facing up` is given. The plates fill the row next to the pads first. Each top plate is bridged to its neighbours along rows and columns by TopMetal1 strips of 1.64 um, and one Metal5 sheet under the whole block joins the bottom plates, so the top net reaches the block at one pad and its metal lies over the bottom net instead of the substrate. Both pads sit on the plate at the block's corner on its SIDE (left for a, right for b, as in a `cap` group), the top plate's at that edge and the bottom plate's at the other. The integrator's network uses one block a half, so each summing node touches its plates at one point.

## Common-centroid arrays

An array draws each entry as elements of equal size. An entry of several units is arrayed by unit, and an odd count of units is drawn as twice as many units of half the width. A single unit of an even finger count is split into two halves of its fingers (m7a, ten fingers, becomes two of five). A single unit of an odd finger count becomes two units of all its fingers at half the width where that width still leaves a source bar across the device (1.4 um or more, so mc1's three fingers of 3.95 um become two of three fingers of 1.975 um), and otherwise two one-finger halves of its whole width (m3a becomes two fingers of 2.775 um). LVS adds the widths of parallel devices of one length, so a split unit compares with the schematic's single device.

The options are a dict:

| option | meaning |
| --- | --- |
| `lines 1` or `lines 2` | one line, or two lines in one ring |
| `counts {NAME COUNT ...}` | elements of a name where the rule above would choose otherwise: its fingers are shared out among them, or each finger is split into one-finger elements of equal width on the 5 nm grid (mb0's two fingers of 4.55 um as four of 2.275 um) |
| `through 1` | in two lines, a net found on one side of the row only leaves both lines that way, its stubs passing through the other line |
| `gap UM` | space between elements, 0.8 um unless given |

In one line the order is mirror-symmetric. The first half takes the entries in turn and the second half is the first reversed, so for m3a, m3b, m4a and m4b in a plain cell the line is m3a m3b m4a m4b m4b m4a m3b m3a and every entry's centroid lies at the array's centre. In a mirrored cell (below) the second half is the first reversed with every name swapped for its twin, so the array is its own mirror image. A pair of twins then fills the first half in blocks of a b b a, which balance about the centre only four at a time: m1a and m1b with four units each give m1a m1b m1b m1a ... m1b m1a m1a m1b. Twins of two elements each cannot share one line, and the library says so.

Two lines cross-couple any even count. The upper line is its own mirror image with twins swapped and the lower line is the upper with twins swapped, so the OTA's drivers are m7a m7b over m7b m7a, and every name has half its elements in each line. An entry of its own (not a twin) has half its count in each line, and one such entry with an odd count a line takes the centre of both. The second line's devices are reflected the other way from the first's, so that an element's drain stands where the element above has its source, and a stub from the lower line finds a column past the upper one. The terminals of each line leave by the channel on their own side, unless `through 1` is given and the net is found on one side of the row only.

Devices in an array are centred on their line, so elements of different widths keep a common centroid in y. The dummies are one finger of the end element's width and length with all four terminals on the rail of their own type (vss for NMOS, vdd for PMOS), so signoff drops them from LVS. A dummy's strips share one Metal2 bar and its gate is tied to its first strip in Metal1, so a single stub takes it to the rail on the side its ring is tied.

## Mirrored cells

`::layout::mirror PAIRS` declares a differential cell and its twin nets, for the OTA `{inp inn outp outn x1a x1b za zb sensep sensen}`. Entries whose names end in a and b (m1a and m1b, rsa and rsb) are twins, and each must connect to the twins of the other's nets, or the library stops. The cell's axis is x = 0.

Every row must be its own mirror image. Each group right of the axis is written as the mirror of its twin on the left (names swapped for their twins, lists across the row reversed, the side of a res or cap group swapped), and a group on the axis is a common-centroid array or a row of devices that mirrors itself. The library checks this and names the group that should read otherwise. It plans a right-hand group as its left twin with the names swapped and draws it reflected about the group's centre, every box, cut, terminal and kit cell, so the two halves are mirror images whatever the kit cells' own asymmetry. In a group on the axis the devices right of the centre are reflected about their own centres the same way.

The router then draws the two halves alike. Every terminal is routed together with its mirror image, at mirrored places, and a terminal that is its own image takes the axis or a stub at each of two mirrored places. A terminal without its mirror image stops the router. Risers are placed in mirrored pairs too. A twin whose groups all lie on one side of the axis (sensep, za) shares its tracks' height with its twin, each track on its own side, so the pair's tracks are mirror images as well. Twins that cross the axis (x1a and x1b, outp and outn, inp and inn) cannot share a height. In each channel they are nested, the first pair outermost and the last pair side by side, between two supply tracks, so each net of a pair has its partner's neighbours, mirrored. Where a channel has fewer than two supply tracks, the tap track of vss is added as a guard.

## Supply straps

`::layout::strap {vdd vss}` straps a cell's supplies. Every track of a strapped net is a rail of 0.72 um Metal3 across the whole cell, and each net has a vertical Metal4 strap of 1.8 um at both sides of the cell, outside the groups, vdd inside vss. Each strap meets each of its net's rails with an array of via3 (eight cuts), so the channels are joined at both sides instead of through single risers. The top-edge rails are the supply pins, and a parent ties them at several points, since a terminal of a strapped net longer than 6 um is cut into pieces with a stub each (the integrator ties the OTA's vdd pin at 13 points).

Rings, dummies and gates on a supply carry no current. Where a channel's supply rail takes the sources of a stage, they go to a tap track of their own (vdd:taps or vss:taps), which the straps join to the rail at the sides of the cell only. A strapped ring is tied at both ends, where no device's stub runs, and wherever else there is room, one tie to every 6 um. An edge channel of a strapped cell holds its pins between the outer supply and the tap track of vss, so the pins do not couple to the row below them.

Within a channel without noisy nets the supply rails take their place among the other nets by their share of terminals from above, which keeps a stage's current path short.

### Supply drop of the OTA

Worked from the SG13G2 process specification (sections 2.13 and 2.14, target values): Metal3 and Metal4 88 mOhm per square, via2 and via3 9 Ohm per cut. The currents are those of doc/ota.md at tt (624 uA in all). The straps run from the top-edge pins down to the rails of each channel.

vdd: the sources row takes 583 uA (m6a and m6b 209 uA each, m5 83 uA, mc5 82 uA) from the rail of the lowest channel, half from each strap.

| path, for one side's 292 uA | resistance | drop |
| --- | --- | --- |
| via3 array, pin rail to strap, 8 cuts | 1.13 Ohm | 0.33 mV |
| strap, 73.5 um of 1.8 um Metal4 (40.8 squares) | 3.59 Ohm | 1.05 mV |
| via3 array, strap to rail | 1.13 Ohm | 0.33 mV |
| rail, 14 um of 0.72 um Metal3 to the array | 1.71 Ohm | 0.50 mV |
| rail under the array, 23 um with the load spread along it | 2.85 Ohm / 2 | 0.42 mV |
| stack of one source bar: via3, via3 and via2 of two cuts each, 26 uA | 13.5 Ohm | 0.35 mV |
| total | | 2.98 mV |

vss: the drivers (m7a and m7b, 418 uA) and the loads row (206 uA) take their current from the rails of the three lower channels. The farthest device is an m7 element on the lowest rail, 104 uA through one stack.

| path | drop |
| --- | --- |
| via3 array at the pin, 312 uA | 0.35 mV |
| strap, 44.3 um at 312 uA, 13.2 um at 261 uA, 18.3 um at 105 uA (0.0489 Ohm per um) | 0.94 mV |
| via3 array at the lowest rail, 105 uA | 0.12 mV |
| rail, 30 um to the drivers and 9.6 um under them, 105 uA | 0.44 mV |
| stack of one m7 element's source bar, 104 uA | 1.41 mV |
| total | 3.26 mV |

Both are under the 5 mV of design review R22. With the specification's maximum values (103 mOhm per square, 20 Ohm per cut) they become 4.5 mV on vdd and 5.8 mV on vss, where the single stack of an m7 element alone takes 3.1 mV.

## Routing

A channel lies between two rows, with one horizontal Metal3 track a net. Terminals rise or drop to their track on vertical Metal4 stubs, and a net found in more than one channel is joined by Metal4 risers. Within a channel the tracks go in class order from the top: noisy nets (clocks and switch gates), the supplies, the other nets, then the quiet nets (summing nodes, amplifier and comparator inputs). When a channel holds a noisy and a quiet net but no supply, a vss shield is added between them, spanning the channel. Within a class, a net with more of the devices that send it to the channel above it takes a higher track, so that fewer stubs cross.

A cell names the nets it pins on an edge with `::layout::pins top NETS` or `::layout::pins bottom NETS`. Each edge then has a channel of its own, whose tracks run only a few microns past the risers that reach them, and whose order puts a supply on the outer side, so that a parent's tracks never lie beside a clock or a summing node of the child. An edge that carries clocks gets both supplies, one on each side of the clocks. `::layout::toward up NETS` (or down) sends a net's terminals to the channel on that side of their row, the edge's included, which keeps a switch's clock stubs from running down beside its own summing node. The router keeps a clock's Metal4 stub 2 um from a summing node's wherever they run side by side, and two quiet tracks 1.6 um apart. A row of plates keeps Metal4 out from under its plates and leaves room beside them for risers.

A net pinned with `::layout::pins left NETS` or `::layout::pins right NETS` takes no track. Its one terminal rises to Metal2 and runs straight out to the cell's edge at its own height, beyond the straps of a strapped cell, and the library stops if another group of the row stands in the way. In a mirrored cell the twin of a net pinned on the left must be pinned on the right. A parent that places such a child pins the net on the same side, and the Metal2 carries on to the parent's edge. The integrator's inputs leave this way, so they never share a channel with the clocks.

A cell that sets `::layout::guarded` to 1 keeps a supply track on both sides of every quiet track in a channel, except where the quiet track borders a row. A quiet net's only neighbour without a supply between them is its twin at the same height on the other side of the axis, so no summing node or input lies beside an output, a clock or the other half's summing node. The supplies nearest the quiet tracks are moved between them, never the outer supply of an edge channel, and a supply that the channel lacks is added and joined by risers. A channel that still has too few fails. The network and the integrator are guarded, and the OTA is not. A device whose drain is a quiet net leaving by the channel below its row draws its drain bar low and its source bar high, so that the summing node's stub does not run down the device past the output's bar.

The source and drain bars of a drawn device and the ends of a resistor on a heavy net (one that carries more than 100 uA) take two cuts at every via to the track, and the heavy net's tracks are 0.72 um wide. Gates, rings and dummies carry no current and take one cut. A stub first tries a column that a stub of its net already takes, so a diode's gate and drain share one. A stub that finds no room on its terminal may jog along its Metal2 bar by up to 1.5 um. A failed stub names the routed shapes around it, and a ring's ties between its two ends are left out where they find no room.

## Placement report and checks

build/layout/CELL/placement.txt lists each group with its type, each MOS with its group, label, kind, diffusion centre, width and nets, each track with its channel, net, height and class, the pins, the cell's bounds and its routed shapes. A mirrored cell adds its twins, and a strapped one the tracks that take a stage's current and each ring with its ties and the track they land on. `make` runs `tclsh bin/nicktrim placement` on it after Magic. It checks that:

- every entry of a common-centroid array has the array's centroid within the 5 nm grid, and every a/b pair of an undeclared group has a common one,
- every dummy is on its own rail,
- no noisy track lies directly beside a quiet one, and two tracks of a channel share a height only as twins,
- in a guarded cell (the report has a `guarded` line), every track directly beside a quiet one is a supply,
- in a mirrored cell, every device has its mirror image: its twin, or a dummy for a dummy, of the same kind and width at the mirrored place, on the twins of its nets,
- in a strapped cell, every ring is tied at two points or more, on a track that takes no stage's current.

tests/layout.test draws small planted floorplans from tests/cases/layout in Magic and checks them with Magic's DRC and these checks:

- An NMOS pair of three units a side, drawn as six halves.
- The same pair in an unmirrored order, which must fail its centroid.
- The same pair with its dummies on vdd, which must fail.
- A transmission gate over a tapped resistor string, with the clocks rst and rstb and the summing node sum in one channel.
- The same cell with the quiet tracks put straight after the noisy ones, which must fail.
- A mirrored, strapped differential pair in two lines with its tail, PMOS loads in two lines and a resistor a side, drawn clean with every ring tied twice or more off the stage tracks.
- The same cell drawn without reflection, which stops the router on a terminal without its mirror image.
- The same cell with both lines of each array in one order, which must fail its centroid.
- The same cell with its right-hand resistor on the wrong side, which the library refuses.
- The same cell with no tap tracks, whose rings land on a stage's rail and must fail.
- The switch cell strapped with one tie a ring, which must fail.
- A guarded, mirrored network in small: a block of three plates a half, a transmission gate a half and a resistor a half whose inputs leave by the sides, drawn clean, with the summing node's drain bars low.
- The same network without its guards, which puts an output beside a summing node and must fail.
- The same network with both inputs pinned on the left, and with a transmission gate in the way of an input, each of which the library refuses.

## Cells inside cells

Magic's IHP technology has no EXTBlock layer, so layout/fixup.py adds it over the rppd poly of each cell's GDS (build/gds/CELL.gds). A parent cell places a finished child with a `cell` group. The library reads the child's GDS read-only with `::layout::child CELL PATH`, so Magic copies the child's records, EXTBlock included, into the parent's GDS, and fixup.py adds EXTBlock only where it is still missing (tests/child.test). The child's placement report gives its bounds, its pins and its routed shapes. The shapes become obstacles for the parent's router, and the pins become terminals on the child's edge tracks, or carry on out of the parent's side for a pin on the child's side. A pin that faces an edge of the parent with no track of its net is left out when the child pins that net on its other side as well. The integrator is built this way from the OTA and its network (doc/integrator.md, Layout).

## Areas

From `make` (the cells' bounds) at the first drawing, after the mirrored, strapped OTA, and after the network was redrawn beside the OTA:

| cell | first drawing | OTA mirrored | network redrawn | planned |
| --- | --- | --- | --- | --- |
| ota | 79.7 by 85.7 um, 6833 um2 | 82.7 by 96.2 um, 7960 um2 | 82.7 by 96.2 um, 7960 um2 | 70 by 60 um |
| integrator_network | 95.0 by 65.2 um, 6196 um2 | 95.0 by 65.2 um, 6196 um2 | 88.0 by 48.5 um, 4270 um2 | |
| integrator | 95.0 by 166.3 um, 15785 um2 | 103.8 by 178.0 um, 18473 um2 | 96.8 by 158.1 um, 15307 um2 | 110 by 90 um |

The mirrored OTA moved the cells away from the plan. The OTA is 16 % larger. Its five rows hold 56 um of devices and its channels 40 um, and the straps take 6.4 um of width. Mirroring and the two-line arrays put more nets into each channel (the loads, drivers and sources each send nets both ways), the nested twins need two supply tracks around them, and a channel where a stage's current and a ring meet carries a tap track as well. Every floorplan tried that left fewer channels lengthened the CMFB node or the first-stage outputs, which cost common-mode margin (doc/ota.md, Layout).

The redrawn network is 31 % smaller and brings the integrator back to 15307 um2, 17 % under the mirrored OTA's integrator and 55 % over the planned 9900 um2. The integrator cannot reach 90 um of height while the OTA alone is 96.2 um tall and the network sits above it. The network's height is its two rows of plates (32.2 um with their pads) and the resistor row with three channels (16 um).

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

These are the figures of the layouts before the OTA was mirrored and strapped (commit 0d78242), from `signoff run signoff/subpath.toml --only drc,lvs,pex` followed by `make pairs`. Capacitances are in fF.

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

After the OTA was mirrored and strapped (the merge of that work, `make`, `signoff run signoff/subpath.toml --only rebuilt,drc,lvs,pex`, then `make pairs`), every OTA pair is within 1 %:

| cell | pair | a | b | ratio | verdict |
| --- | --- | --- | --- | --- | --- |
| ota | outp, outn | 47.434 | 47.576 | 0.30 % | met |
| ota | x1a, x1b | 49.505 | 49.456 | 0.10 % | met |
| ota | sensep, sensen | 7.362 | 7.318 | 0.59 % | met |
| integrator_network | sump, sumn | 35.755 | 35.264 | 1.39 % | met |
| integrator_network | inp, inn | 1.465 | 2.638 | 80.07 % | miss |
| integrator_network | outp, outn | 57.037 | 57.031 | 0.01 % | met |
| integrator | sump, sumn | 62.491 | 62.103 | 0.63 % | met |
| integrator | inp, inn | 3.327 | 4.502 | 35.33 % | miss |
| integrator | outp, outn | 117.508 | 116.442 | 0.92 % | met |
| integrator | xota_x1a, xota_x1b | 49.505 | 49.456 | 0.10 % | met |

The OTA's inputs carry 20.589 and 20.704 fF. The integrator's summing nodes carry 62.5 and 62.1 fF, above the 35 fF aim, and its inputs still differ by 35 %, because the network's floorplan is unchanged. rstb's coupling to the integrator's inputs now differs by 0.0536 fF, just past the 0.05 fF aim (0.088 against 0.142 fF). The other clock imbalances are 0.035 fF or less. The network's floorplan comes next and is where these are mended.

After the network was redrawn beside the OTA as a guarded, mirrored cell (`make`, `signoff run signoff/subpath.toml`, then `make pairs`), every pair is within 0.7 %:

| cell | pair | a | b | ratio | verdict |
| --- | --- | --- | --- | --- | --- |
| integrator_network | sump, sumn | 20.238 | 20.238 | 0.00 % | met |
| integrator_network | inp, inn | 2.658 | 2.658 | 0.00 % | met |
| integrator_network | outp, outn | 25.470 | 25.469 | 0.00 % | met |
| integrator | sump, sumn | 46.729 | 47.046 | 0.68 % | met |
| integrator | inp, inn | 3.199 | 3.196 | 0.09 % | met |
| integrator | outp, outn | 86.577 | 87.160 | 0.67 % | met |
| integrator | xota_x1a, xota_x1b | 49.505 | 49.456 | 0.10 % | met |

The OTA's figures are unchanged. The network's summing nodes meet the 35 fF aim and the integrator's miss it with 46.7 and 47.0 fF, of which 20.6 fF is the OTA's own input and about 12 fF the four top plates themselves (doc/integrator.md, Layout). Every clock imbalance reads 0.0000 fF, and neither clock couples to the inputs.
