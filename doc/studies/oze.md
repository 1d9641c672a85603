# Output zero error draws

The OZE check in `nicktrim verify` compares the sigma of the A_VT offset model, evaluated on 40 mismatch draws at tt, with the sigma of the simulated OZE of the same draws (doc/integrator.md, Output zero error and gain factor). This study looks at what the model leaves out. It runs the same draws (seeds 1729 to 1732, ten draws each, the decks of `nicktrim verify`) twice. The first run has every device mismatched, as in verify. The second has mismatch on the model's devices alone (m1a, m1b, m3a, m3b, m4a and m4b), with mm_ok=0 on every other MOS, so its draws differ from the first. For each run it fits the simulated OZE on the side-a-minus-side-b mean delvto of the three groups and a constant by least squares. All figures come from

    tclsh doc/studies/oze.tcl

run from the project root after `make tables` and `tclsh bin/nicktrim predict`. It takes about 31 s wall on four cores and leaves its runs under build/studies/oze. The figures below are from a run on a clean clone of main at 09cfe38 (six plates a half), after its CI run had built the tables and the prediction.

| run | simulated sigma | modelled sigma | ratio | correlation | fit m1, m3, m4 | residual |
| --- | --- | --- | --- | --- | --- | --- |
| every device mismatched | 13.55 mV | 13.13 mV | 0.969 | 0.873 | 8.40, -2.82, -1.03 | 6.61 mV |
| m1, m3 and m4 alone | 15.40 mV | 13.60 mV | 0.883 | 0.873 | 9.23, -3.07, -1.23 | 7.50 mV |

The model's coefficients are 9.21, -3.12 and -1.29, the OZE factor times the weights -1, 0.339 and 0.140. The fitted ones lie within one standard error of a 40-draw fit of the model's, so the model's weights and signs hold. By hand that error is the residual over sqrt(40) times each group's sigma of shift difference (1.02 mV for the pair, 1.16 / 0.339 mV for m3 and 0.46 / 0.140 mV for m4, from `nicktrim size`), about 1.0, 0.3 and 0.3. The residual is no smaller when only the model's devices are mismatched, so it comes from those devices. The A_VT model takes only their delvto, while the kit also draws their L and W by a fixed 3 nm and their current factor. A 3 nm change is 0.5 % of the pair's 0.6 um length, which moves a pair unit's current by about as much as 0.45 mV of gate voltage at a gm/ID of 11.
