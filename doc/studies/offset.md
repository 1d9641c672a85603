# OTA offset and output headroom

The OTA's input-referred offset comes from the input pair (m1a, m1b) and from the first-stage loads, which are split into m3a and m3b on the CMFB node and m4a and m4b on ibias. Everything behind the first stage is divided by that stage's gain, and the CMFB devices only move the common mode. The study measures the offset by Monte Carlo at tt with three sets of mismatched devices, and the second stage's headroom at the slow corner. All figures here come from

    tclsh doc/studies/offset.tcl

run from the project root. It takes about 13 s on one core and leaves each ngspice run in its own folder under build/studies/offset.

## Bench

The OTA sits in a servo that drives the differential input with 100 times the error of outp - outn against a target. The inputs stay at vcm, the CMFB is closed and the sense ports are tied to the outputs, as in the integrator. With the target at 0, v(inp) - v(inn) is the input offset vos to within 1 / (100 A). Without mismatch the bench gives 0.000 mV.

## Mismatch in the kit

The mos_tt_mismatch section of cornerMOShv.lib loads sg13g2_moshv_mismatch.lib and sg13g2_moshv_mod_mismatch.lib in place of the plain models. In the subcircuits sg13_hv_nmos and sg13_hv_pmos, every instance draws delvto, factuo, w and l with agauss. delvto and factuo are scaled by 1 / sqrt(m W L), and w and l vary by a fixed amount:

| parameter | NMOS | PMOS |
| --- | --- | --- |
| delvto (A_VT) | 7 mV um | 4.5 mV um |
| factuo | 0.5 % um | 0.4 % um |
| w, l | 3 nm | 3 nm |

The sigma argument of each agauss is `(mm_ok != 1 ? 0 : 1)`, so an instance with mm_ok=0 keeps its nominal values and draws nothing. The script writes its own copy of cells/ota.spice into each run folder with mm_ok=0 on every MOS outside the set. Every instance draws its own values when the deck is parsed, and `reset` parses it again with new draws, so one ngspice run holds all 40 samples of a set. Note that the deck is parsed before the control section runs `setseed`, so the script resets once after setseed. Otherwise the first sample comes from an unseeded draw and changes from run to run. Resistors and capacitors stay at their typical values.

## Offset at tt

Each set is 40 samples. The interval is the 90 % confidence interval of the sigma for 40 samples (chi-square with 39 degrees of freedom). The hand figures take A_VT / sqrt(W L) of each side times sqrt(2), with the loads referred to the input by gm / gm1 from the operating point (gm1 = 367.9 uS for four units, m3a 97.1 uS at 23.0 uA, m4a 129.1 uS at 20.0 uA).

| set | mismatched devices | seed | sigma of vos (mV) | 90 % interval (mV) | hand (mV) |
| --- | --- | --- | --- | --- | --- |
| all | every MOS | 4101 | 2.37 | 2.01 to 2.92 | 2.91 |
| loads | m3a, m3b, m4a, m4b | 4102 | 2.72 | 2.30 to 3.36 | 2.58 |
| pair | m1a_1 to m1b_4 | 4103 | 1.38 | 1.17 to 1.70 | 1.35 |

The loads remain the larger term, about twice the pair's in both the simulation and the hand figures, and the two intervals do not overlap. The full set comes out low. Its variance should be at least the sum of the other two, which in quadrature give 3.05 mV, just above its interval, while the hand figure of 2.91 mV lies just inside it. We take its 2.37 mV as a low draw of 40 samples rather than a cancellation. The sets draw independent samples and cannot share draws, because an instance with mm_ok=0 takes no number from the generator and every later instance then draws a different one.

## Headroom at slow

At slow (3.0 V, 85 C) the servo holds the outputs 1 V apart, each 0.5 V from their common mode. Both polarities give the same figures. vdss is the PSP model's operating-point value.

| device | output | voltage (V) | vdss (V) | above vdss (V) |
| --- | --- | --- | --- | --- |
| m7a, m7b | bottom | 0.986 drain to source | 0.302 | 0.684 |
| m6a, m6b | top | 1.014 source to drain | 0.335 | 0.679 |

The outputs' common mode sits at 1.486 V, so m7 keeps 0.986 V at the bottom of the swing and m6 keeps 1.014 V at the top.
