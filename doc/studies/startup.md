# Integrator start-up at the crossings

With PMOS input pairs and fixed first-stage sinks, the integrator with its reset closed can hold a second stable state. The summing nodes sit near vdd - 0.9 V, the input pair is starved below the current of the fixed sinks m4a and m4b, the first-stage outputs fall to about 0.17 V, m7a and m7b turn off, and both outputs rest near 2.25 V while Rin and the reset switches carry the load current into vcm (design review of the sub-path plan, R15). An AC bench that starts from a nodeset at vcm cannot see this state, so the start-up bench is run at every crossing of the specification's ranges (nicktrim architecture, section Crossings study, and review finding A5).

## Bench

The start-up bench holds the reset closed, both inputs at vcm = vdd/2, 20 uA into ibias and 50 fF on each output. It has two copies of the integrator, each judged on its own:

| run | how it starts | what is read |
| --- | --- | --- |
| op | operating point on steady supplies, seeded with a nodeset in the second state: xdut.sump and xdut.sumn at vdd - 0.9 V, outp and outn at vdd - 0.75 V, xdut.xota.x1a and xdut.xota.x1b at 0.2 V | outputs, vcm and supply current at the operating point |
| ramp | vdd, ibias, vcm and rst ramped together from 0 V over 1 us, transient to 2 us with a 10 ns maximum step | the same at 2 us |

The deck takes no nodeset at vcm, because that would pull the seeded nodes back to the normal state (review finding A2). ok is 1 only when both outputs end within 50 mV of vcm in both runs. The supply current is that of the vdd source and includes the 20 uA into ibias.

ngspice drops a nodeset on a net that does not exist with a warning and simulates on unseeded. The deck therefore reads every seeded net after the operating point, so a renamed net is an error that voids the run instead of a silent pass. The inner nets are named as in the schematic (xdut.xota.x1a). The extracted OTA keeps the net names x1a and x1b, and signoff turns xdut.xota.x1a into xdut.xota_x1a once the integrator itself is extracted flat.

## Running the study

    tclsh doc/studies/startup.tcl --ota tests/cases/startup/ota_unrepaired.spice

runs the bench once at each of the 40 combinations of process (tt, ss, ff, sf, fs), supply (3.0 and 3.6 V), temperature (-40 and 85 C) and passives (wcs and bcs, res and cap together). Without --ota it takes the OTA from cells/. Each run has its own folder under build/studies/startup with one ngspice thread, and the runs share the cores. On the 8-core build machine the 40 runs took 6.6 s (41 CPU-s) with the schematic OTA and 60 to 66 s (about 460 CPU-s) with the extracted one (build/extracted/ota.spice from `signoff extract`), because there 37 of the 40 operating points converge only through ngspice's transient fallback.

## OTA before the re-sizing

The table below is the study on the OTA as first sized (tests/cases/startup/ota_unrepaired.spice, the same netlist as cells/ota.spice before the first-stage re-sizing). Outputs are in V and supply currents in uA.

| process | vdd (V) | temp (C) | passives | op outp (V) | op outn (V) | op supply (uA) | ramp outp (V) | ramp outn (V) | ramp supply (uA) | ok |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 3.0 | -40 | wcs | 1.480 | 1.480 | 612 | 1.481 | 1.481 | 601 | 1 |
| tt | 3.0 | -40 | bcs | 1.481 | 1.481 | 601 | 1.481 | 1.481 | 601 | 1 |
| tt | 3.0 | 85 | wcs | 1.482 | 1.482 | 594 | 1.482 | 1.482 | 594 | 1 |
| tt | 3.0 | 85 | bcs | 1.482 | 1.482 | 594 | 1.482 | 1.482 | 594 | 1 |
| tt | 3.6 | -40 | wcs | 1.770 | 1.770 | 625 | 1.770 | 1.770 | 625 | 1 |
| tt | 3.6 | -40 | bcs | 1.770 | 1.770 | 625 | 1.770 | 1.770 | 625 | 1 |
| tt | 3.6 | 85 | wcs | 1.771 | 1.771 | 612 | 1.771 | 1.771 | 612 | 1 |
| tt | 3.6 | 85 | bcs | 1.772 | 1.772 | 612 | 1.772 | 1.772 | 612 | 1 |
| ss | 3.0 | -40 | wcs | 2.249 | 2.249 | 539 | 2.249 | 2.249 | 539 | 0 |
| ss | 3.0 | -40 | bcs | 1.484 | 1.484 | 595 | 1.484 | 1.484 | 595 | 1 |
| ss | 3.0 | 85 | wcs | 1.486 | 1.486 | 588 | 1.486 | 1.486 | 588 | 1 |
| ss | 3.0 | 85 | bcs | 1.486 | 1.486 | 588 | 1.486 | 1.486 | 588 | 1 |
| ss | 3.6 | -40 | wcs | 1.772 | 1.772 | 618 | 1.772 | 1.772 | 618 | 1 |
| ss | 3.6 | -40 | bcs | 1.773 | 1.773 | 618 | 1.773 | 1.773 | 618 | 1 |
| ss | 3.6 | 85 | wcs | 1.774 | 1.774 | 607 | 1.774 | 1.774 | 607 | 1 |
| ss | 3.6 | 85 | bcs | 1.774 | 1.774 | 607 | 1.774 | 1.774 | 607 | 1 |
| ff | 3.0 | -40 | wcs | 1.478 | 1.478 | 618 | 1.477 | 1.477 | 608 | 1 |
| ff | 3.0 | -40 | bcs | 1.477 | 1.477 | 608 | 1.477 | 1.477 | 608 | 1 |
| ff | 3.0 | 85 | wcs | 1.479 | 1.479 | 599 | 1.479 | 1.479 | 599 | 1 |
| ff | 3.0 | 85 | bcs | 1.479 | 1.479 | 599 | 1.479 | 1.479 | 599 | 1 |
| ff | 3.6 | -40 | wcs | 1.767 | 1.767 | 632 | 1.767 | 1.767 | 632 | 1 |
| ff | 3.6 | -40 | bcs | 1.767 | 1.767 | 632 | 1.767 | 1.767 | 632 | 1 |
| ff | 3.6 | 85 | wcs | 1.768 | 1.768 | 618 | 1.768 | 1.768 | 618 | 1 |
| ff | 3.6 | 85 | bcs | 1.768 | 1.768 | 618 | 1.768 | 1.768 | 618 | 1 |
| sf | 3.0 | -40 | wcs | 1.481 | 1.481 | 602 | 1.481 | 1.481 | 601 | 1 |
| sf | 3.0 | -40 | bcs | 1.481 | 1.481 | 601 | 1.481 | 1.481 | 601 | 1 |
| sf | 3.0 | 85 | wcs | 1.482 | 1.482 | 594 | 1.482 | 1.482 | 594 | 1 |
| sf | 3.0 | 85 | bcs | 1.483 | 1.483 | 596 | 1.483 | 1.483 | 594 | 1 |
| sf | 3.6 | -40 | wcs | 1.770 | 1.770 | 624 | 1.770 | 1.770 | 624 | 1 |
| sf | 3.6 | -40 | bcs | 1.770 | 1.770 | 624 | 1.770 | 1.770 | 624 | 1 |
| sf | 3.6 | 85 | wcs | 1.772 | 1.772 | 612 | 1.772 | 1.772 | 612 | 1 |
| sf | 3.6 | 85 | bcs | 1.772 | 1.772 | 612 | 1.772 | 1.772 | 612 | 1 |
| fs | 3.0 | -40 | wcs | 2.242 | 2.242 | 550 | 2.242 | 2.242 | 550 | 0 |
| fs | 3.0 | -40 | bcs | 1.480 | 1.480 | 601 | 1.480 | 1.480 | 601 | 1 |
| fs | 3.0 | 85 | wcs | 1.482 | 1.482 | 594 | 1.482 | 1.482 | 594 | 1 |
| fs | 3.0 | 85 | bcs | 1.482 | 1.482 | 594 | 1.482 | 1.482 | 594 | 1 |
| fs | 3.6 | -40 | wcs | 1.769 | 1.769 | 623 | 1.769 | 1.769 | 626 | 1 |
| fs | 3.6 | -40 | bcs | 1.769 | 1.769 | 626 | 1.769 | 1.769 | 626 | 1 |
| fs | 3.6 | 85 | wcs | 1.771 | 1.771 | 613 | 1.771 | 1.771 | 613 | 1 |
| fs | 3.6 | 85 | bcs | 1.771 | 1.771 | 613 | 1.771 | 1.771 | 613 | 1 |

Two combinations stick, and both runs land in the same state there:

| process | vdd (V) | temp (C) | passives | outputs (V) | supply (uA) |
| --- | --- | --- | --- | --- | --- |
| ss | 3.0 | -40 | wcs | 2.249 | 539 |
| fs | 3.0 | -40 | wcs | 2.242 | 550 |

Both have the slow PMOS pair at the low supply and the cold end, with wcs passives. The same process and temperature with bcs passives, or at 3.6 V, start normally. The first is the corner slow_cold of the configuration. The second (fast NMOS, slow PMOS) is in no corner, so the re-sized OTA must be shown to read 1 there by this study. The extracted OTA gives the same ok column, with outputs within 1 mV of the schematic's.

Where the operating point converged only through ngspice's transient fallback (tt, ff and sf at 3.0 V and -40 C with wcs, ss at 3.0 V and 85 C with wcs, sf at 3.0 V and 85 C with bcs, fs at 3.6 V and -40 C with wcs), its supply current still carries charging current from the fallback's short transient and differs from the ramp's by up to 11 uA. With the extracted OTA most operating points take that path, with up to 10 uA of difference. The outputs agree with the ramp's within 1 mV everywhere, so ok is not affected.

## OTA after the re-sizing

The table below is `tclsh doc/studies/startup.tcl` on the re-sized cells/ota.spice, whose first-stage sinks take 0.45 of what the starved pair delivers at slow_cold (doc/ota.md). Every one of the 40 combinations reads 1, fs at 3.0 V and -40 C with wcs passives among them, so neither combination that stuck needs a corner beyond slow_cold. On the schematic OTA the outputs sit within 8 mV of vcm. That does not hold on the extracted OTA. The same study with the mirrored, strapped OTA as extracted (`tclsh doc/studies/startup.tcl --ota build/extracted/ota.spice --workers 3`, after `signoff extract signoff/subpath.toml ota`, with the reset driver in the integrator) reads 1 in every row, but the outputs end 9 to 22 mV below vcm at 3.0 V and 10 to 23 mV below it at 3.6 V. That is well inside the bench's 50 mV. The run took 215 s on 3 workers.

| process | vdd (V) | temp (C) | passives | op outp (V) | op outn (V) | op supply (uA) | ramp outp (V) | ramp outn (V) | ramp supply (uA) | ok |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 3.0 | -40 | wcs | 1.494 | 1.494 | 619 | 1.494 | 1.494 | 619 | 1 |
| tt | 3.0 | -40 | bcs | 1.494 | 1.494 | 619 | 1.494 | 1.494 | 619 | 1 |
| tt | 3.0 | 85 | wcs | 1.494 | 1.494 | 617 | 1.494 | 1.494 | 617 | 1 |
| tt | 3.0 | 85 | bcs | 1.494 | 1.494 | 617 | 1.494 | 1.494 | 617 | 1 |
| tt | 3.6 | -40 | wcs | 1.793 | 1.793 | 632 | 1.793 | 1.793 | 631 | 1 |
| tt | 3.6 | -40 | bcs | 1.793 | 1.793 | 632 | 1.793 | 1.793 | 632 | 1 |
| tt | 3.6 | 85 | wcs | 1.793 | 1.793 | 627 | 1.793 | 1.793 | 627 | 1 |
| tt | 3.6 | 85 | bcs | 1.793 | 1.793 | 627 | 1.793 | 1.793 | 627 | 1 |
| ss | 3.0 | -40 | wcs | 1.494 | 1.494 | 615 | 1.494 | 1.494 | 615 | 1 |
| ss | 3.0 | -40 | bcs | 1.494 | 1.494 | 615 | 1.494 | 1.494 | 615 | 1 |
| ss | 3.0 | 85 | wcs | 1.493 | 1.493 | 613 | 1.493 | 1.493 | 613 | 1 |
| ss | 3.0 | 85 | bcs | 1.493 | 1.493 | 613 | 1.493 | 1.493 | 613 | 1 |
| ss | 3.6 | -40 | wcs | 1.793 | 1.793 | 628 | 1.793 | 1.793 | 628 | 1 |
| ss | 3.6 | -40 | bcs | 1.793 | 1.793 | 628 | 1.793 | 1.793 | 628 | 1 |
| ss | 3.6 | 85 | wcs | 1.794 | 1.794 | 624 | 1.794 | 1.794 | 624 | 1 |
| ss | 3.6 | 85 | bcs | 1.794 | 1.794 | 624 | 1.794 | 1.794 | 624 | 1 |
| ff | 3.0 | -40 | wcs | 1.494 | 1.494 | 623 | 1.494 | 1.494 | 623 | 1 |
| ff | 3.0 | -40 | bcs | 1.494 | 1.494 | 623 | 1.494 | 1.494 | 623 | 1 |
| ff | 3.0 | 85 | wcs | 1.494 | 1.494 | 620 | 1.494 | 1.494 | 620 | 1 |
| ff | 3.0 | 85 | bcs | 1.494 | 1.494 | 620 | 1.494 | 1.494 | 620 | 1 |
| ff | 3.6 | -40 | wcs | 1.792 | 1.792 | 635 | 1.792 | 1.792 | 635 | 1 |
| ff | 3.6 | -40 | bcs | 1.792 | 1.792 | 635 | 1.792 | 1.792 | 635 | 1 |
| ff | 3.6 | 85 | wcs | 1.793 | 1.793 | 631 | 1.793 | 1.793 | 631 | 1 |
| ff | 3.6 | 85 | bcs | 1.793 | 1.793 | 631 | 1.793 | 1.793 | 631 | 1 |
| sf | 3.0 | -40 | wcs | 1.495 | 1.495 | 619 | 1.495 | 1.495 | 619 | 1 |
| sf | 3.0 | -40 | bcs | 1.495 | 1.495 | 619 | 1.495 | 1.495 | 619 | 1 |
| sf | 3.0 | 85 | wcs | 1.494 | 1.494 | 617 | 1.494 | 1.494 | 617 | 1 |
| sf | 3.0 | 85 | bcs | 1.494 | 1.494 | 617 | 1.494 | 1.494 | 617 | 1 |
| sf | 3.6 | -40 | wcs | 1.793 | 1.793 | 631 | 1.793 | 1.793 | 631 | 1 |
| sf | 3.6 | -40 | bcs | 1.793 | 1.793 | 631 | 1.793 | 1.793 | 631 | 1 |
| sf | 3.6 | 85 | wcs | 1.794 | 1.794 | 627 | 1.794 | 1.794 | 627 | 1 |
| sf | 3.6 | 85 | bcs | 1.794 | 1.794 | 627 | 1.794 | 1.794 | 627 | 1 |
| fs | 3.0 | -40 | wcs | 1.493 | 1.493 | 619 | 1.493 | 1.493 | 619 | 1 |
| fs | 3.0 | -40 | bcs | 1.493 | 1.493 | 619 | 1.493 | 1.493 | 619 | 1 |
| fs | 3.0 | 85 | wcs | 1.493 | 1.493 | 617 | 1.493 | 1.493 | 617 | 1 |
| fs | 3.0 | 85 | bcs | 1.493 | 1.493 | 617 | 1.493 | 1.493 | 617 | 1 |
| fs | 3.6 | -40 | wcs | 1.792 | 1.792 | 632 | 1.792 | 1.792 | 632 | 1 |
| fs | 3.6 | -40 | bcs | 1.792 | 1.792 | 632 | 1.792 | 1.792 | 632 | 1 |
| fs | 3.6 | 85 | wcs | 1.793 | 1.793 | 627 | 1.793 | 1.793 | 627 | 1 |
| fs | 3.6 | 85 | bcs | 1.793 | 1.793 | 627 | 1.793 | 1.793 | 627 | 1 |
