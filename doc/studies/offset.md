# OTA offset and output headroom

The OTA's input-referred offset comes from the input pair (m1a, m1b) and from the first-stage loads, which are split into m3a and m3b on the CMFB node and m4a and m4b on ibias. Everything behind the first stage is divided by that stage's gain, and the CMFB devices only move the common mode. The study measures the offset by Monte Carlo at tt with three sets of mismatched devices, and the second stage's headroom at the slow corner. All figures here come from

    tclsh doc/studies/offset.tcl          # 40 draws a set
    tclsh doc/studies/offset.tcl 200      # 200 draws a set

run from the project root. The first takes about 14 s on one core and the second about 60 s, and each leaves its ngspice runs in their own folders under build/studies/offset. The figures are those of the first stage as re-sized for power-up and offset (design review R15 and R16).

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

The interval is the 90 % confidence interval of the sigma for the number of draws (chi-square with one degree of freedom fewer). The hand figures take A_VT / sqrt(W L) of each side times sqrt(2), with the loads referred to the input by gm / gm1 from the operating point (gm1 = 445.7 uS for four units, m3a 152.3 uS at 31.3 uA, m4a 63.1 uS at 10.0 uA). They are the figures that `nicktrim size` prints for the offset rule, there from the predicted operating point (1.02, 1.16 and 0.46 mV, 1.61 mV together).

| set | mismatched devices | seed | draws | sigma of vos (mV) | 90 % interval (mV) | hand (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| all | every MOS | 4101 | 40 | 1.354 | 1.145 to 1.668 | 1.620 |
| loads | m3a, m3b, m4a, m4b | 4102 | 40 | 1.307 | 1.105 to 1.610 | 1.261 |
| pair | m1a_1 to m1b_4 | 4103 | 40 | 1.101 | 0.931 to 1.357 | 1.017 |
| all | every MOS | 4101 | 200 | 1.693 | 1.565 to 1.847 | 1.620 |
| loads | m3a, m3b, m4a, m4b | 4102 | 200 | 1.335 | 1.234 to 1.456 | 1.261 |
| pair | m1a_1 to m1b_4 | 4103 | 200 | 1.242 | 1.148 to 1.354 | 1.017 |

The loads and the pair now give about the same share. The loads are long (L = 1.5 um for m3a and m3b, 2 um for m4a and m4b), and the pair is 1.75 times as wide as the first one's, so its gm holds both terms down. The first OTA gave 2.37 mV for every MOS (40 draws, seed 4101), with the loads at 2.72 mV and the pair at 1.38 mV.

With 200 draws every set lies within 6 % of its hand figure, except the pair, which reads 22 % above it because the kit also draws the current factor and the drawn width and length of each unit, which the hand figure leaves out. The 40-draw set with every MOS comes out low again, below the two other sets in quadrature (1.709 mV), while its 200-draw run gives 1.693 mV, 7 % under the other two 200-draw sets in quadrature (1.823 mV). We take the 40-draw figure as a low draw. The sets draw independent samples and cannot share draws, because an instance with mm_ok=0 takes no number from the generator and every later instance then draws a different one. tests/offset.test holds the sizing's figure against 40 draws with seed 1729, which gave 1.59 mV.

## Headroom at slow

At slow (3.0 V, 85 C) the servo holds the outputs 1 V apart, each 0.5 V from their common mode. Both polarities give the same figures. vdss is the PSP model's operating-point value.

| device | output | voltage (V) | vdss (V) | above vdss (V) |
| --- | --- | --- | --- | --- |
| m7a, m7b | bottom | 0.991 drain to source | 0.299 | 0.692 |
| m6a, m6b | top | 1.009 source to drain | 0.331 | 0.678 |

The outputs' common mode sits at 1.491 V, so m7 keeps 0.991 V at the bottom of the swing and m6 keeps 1.009 V at the top.
