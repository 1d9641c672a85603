# gm/ID tables

nicktrim sizes from gm/ID tables of the two HV devices, so that a sizing step asks for a current density or a gm/ID and gets back the gate voltage, gain, speed and capacitances that go with it. `nicktrim tables` builds them with ngspice from the kit's models at every corner of the configuration (signoff/subpath.toml, the specification's three corners and the project's three crossings), and `make` runs it through `make tables`. The crossings are there because the Miller search holds its margins at all six.

## Sweeps

Each table holds one finger of 5 um (ng = 1), normalised to its width. For every length and body bias one ngspice run sweeps VGS inside VDS with a nested DC sweep and writes the operating-point values of the PSP model with `wrdata`, together with the gate and drain voltage of each row. The reader checks those two against the grid, so a row out of place or given twice fails rather than landing on the wrong bias.

| axis | NMOS | PMOS |
| --- | --- | --- |
| L (um) | 0.45, 0.6, 0.8, 1, 1.5, 2, 4 | 0.4, 0.6, 0.8, 1, 1.5, 2, 4 |
| VGS (V) | 0 to 3.3 by 0.025 | the same, as VSG |
| VDS (V) | 0.2 to 3.0 by 0.4 | the same, as VSD |
| VSB (V) | 0, 0.5, 1 | the same, as VBS |

L = 1.5 um was added for the first-stage loads and the CMFB diodes, so that their lookups read a curve of their own rather than a mix of the 1 um and 2 um curves. Their gate capacitance sets a pole of the common-mode loop, and the margin that nicktrim predict gives depends on it.

The PMOS is swept with its source at 0 V, its gate and drain negative and its bulk positive, so its table holds magnitudes and reads like the NMOS one. A corner is read from the limits file by name, and its process, temperature and supply set the deck's cornerMOShv section, `.temp` and `vdd`. Each run has its own folder under build/tables/CORNER/runs, with one thread, and up to one worker a core runs at a time. A line is printed as each sweep ends.

## Files

`build/tables/CORNER/DEVICE.csv` begins with comment lines that give the device, the corner, the kit (its path, the top heading of its changelog and an MD5 of the HV model files), the corner's settings, the sweep and the device's A_VT. Then come the columns:

| column | unit | meaning |
| --- | --- | --- |
| l_um, vsb, vds, vgs | um, V | bias point |
| id_w | A/um | drain current per width |
| gm_id | 1/V | gm/ID |
| gm_gds | | intrinsic gain |
| ft | Hz | gm / (2 pi Cgg) |
| cgg_w | F/um | gate capacitance with both overlaps (PSP's cgg plus cgsol and cgdol) |
| cdd_w | F/um | drain capacitance with the gate overlap and the junction of one finger |
| vth | V | threshold voltage |

The fT column agrees with the PSP model's own fug, which divides gm by the same sum of capacitances. Note that PSP's cgg leaves the overlaps out. At L = 0.45 um and a gm/ID of 6.5 they are about 40 % of the total, and gm over the intrinsic cgg alone gives 12.5 GHz instead of 7.3 GHz (tests/tables.test, case tables-ft-1).

Mismatch is not swept. `::nicktrim::tables::sigma_vth` reads the delvto mismatch parameter from the kit's sg13g2_moshv_mismatch.lib (7 mV um for the NMOS and 4.5 mV um for the PMOS) and returns A_VT / sqrt(W L) for the W and L asked. A 5 um by 0.6 um PMOS gives 2.6 mV.

## Lookup

`::nicktrim::tables::lookup ROOT DEVICE CORNER L VDS VSB BY VALUE` takes one of `vgs`, `id_w` or `gm_id` and returns every quantity at that point. The curves of the neighbouring grid points in L, VSB and VDS are mixed into one curve over VGS, which is then read at the given VGS or searched for the given ID/W or gm/ID. gm/ID is searched above the gate voltage where it peaks, which is the side that sizing uses.

A plain linear mix at equal VGS was 3 % off at L = 0.7 um and up to 11 % off in gm for the PMOS at VSB = 0.25 V, because the current goes about as 1/L and the threshold moves with the square root of the body bias. So the lookup weights L in 1/L and VSB in sqrt(0.8 V + VSB), and mixes the curves at equal overdrive: the thresholds of the neighbours are mixed first, and each neighbour is read at the gate voltage that gives it the same VGS - VTH. Between grid points in saturated strong inversion the lookup is then within 0.8 % of a direct operating point in ID and gm (tests/tables.test, the tables-between cases), and within 2 % at a point between grid values of L, VSB and VDS together (tests/tables_cases.test, the mixed cases). It follows the model less closely away from there. Near the edge of saturation, at VDS = 0.3 V, the gain gm/gds reads 90 % high (tables-cases-reach-low-vds, a listed miss), and a probe outside the suite found ID 6 to 10 % high in weak inversion, at L = 0.5 um and between the 2 and 4 um curves at some biases. The sizing targets ask for a VDS of 0.9 V or more. Near the ends of the VGS range a neighbour may have to be read beyond its curve, and those gate voltages are left out.

A query outside the grid, or beyond the range that the curve reaches, is an error and is never extrapolated. Each table records its kit, device, corner and sweep, and the lookup refuses a file whose header names another kit, device or corner, gives one of them twice with different values, or whose rows do not fill its sweep with gate voltages that rise in equal steps, so the NMOS table never answers for a PMOS.

For example, at tt with VDS = 1.4 V and VSB = 0 and a gm/ID of 6.5:

| device | L (um) | VGS (V) | ID/W (uA/um) | gm/gds | fT (GHz) |
| --- | --- | --- | --- | --- | --- |
| sg13_hv_nmos | 0.45 | 0.90 | 13.5 | 42 | 7.3 |
| sg13_hv_pmos | 0.4 | 0.87 | 3.5 | 130 | 2.5 |
| sg13_hv_nmos | 1 | 0.91 | 4.6 | 110 | 1.4 |
| sg13_hv_pmos | 1 | 0.92 | 1.3 | 720 | 0.38 |

These come from `tclsh bin/nicktrim tables --corner tt` followed by the lookups above in tclsh. The plan's quick sweep gave fT near 11 GHz for the NMOS at L = 0.45 um, which is close to the intrinsic figure above, so that sweep most likely left the overlaps out.

## Time

`make bench-tables` rebuilds all three corners and prints the wall and CPU time. doc/budget.md records it.
