Design review findings
======================

These are the findings of the review of the sub-path plan (the plan's design review, findings R1 to R7) as the project tracks them. Each row names the test or run that covers the finding. A test marked planned does not exist yet and is built with the part it guards.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A flat feedback factor hides the lead of beta(s) in the integrator. With Cc = 0.4 pF the loop is too slow at the slow corner and so well damped that the halved-Cc fault still passes.
     - high
     - Cc is an 8 um plate (97 fF) with an 8-square Rz, which gave 70.4 to 75.4 degrees in a schematic study of the loaded loop and 42 to 50 degrees with Cc halved (doc/ota.md). The second stage runs at 218 uA a side.
     - ota_ac bench (ota_dc_gain) at three corners, now. The loop study behind the plate size is not committed. Planned: loop bench (loop_unity, phase_margin) at three corners, the halved_cc fault, and a nicktrim test of L(s) against the loop bench.
   * - R2
     - A reset switch sized at tt with no margin leaves 6 to 32 mV on Cf at slow after a full-scale window.
     - high
     - The switch is sized at slow against tau = Ron Cf + (1 + Ron/Rin)/(2 pi GBW), with the output at vcm +/- 0.5 V after a clipped window, and charge injection is checked at fast.
     - Planned: comparator bench after a full-scale window of the other sign, path bench over-range window, nicktrim test of the reset time constant.
   * - R3
     - A 40-run Monte Carlo sigma has 11 % standard error, so an exact predictor fails a 20 % window too often, and the offset relation carried known biases.
     - high
     - The offset relation is recomputed for the active-RC integrator, and verify compares the predicted and simulated sigma on the same 40 draws.
     - Planned: nicktrim verify (OZE comparison) with a test of the relation against a hand calculation.
   * - R4
     - CI does not fit 60 minutes on two cores with the first plan's benches.
     - high
     - The budget is kept in CPU-minutes, DAC samples are DC points, trim samples run exactly nine windows from an operating point, and a two-core run is measured.
     - doc/budget.md, measured at this landing with `make test` on two cores, and again at each landing that adds a bench.
   * - R5
     - With reset open the loop gain crosses 0 dB twice, and a plain measure returns the low crossing.
     - medium
     - The loop bench takes the highest crossing. ota_ac already measures unity with cross=last.
     - Planned: a test of the phase-margin extraction with a two-crossing case.
   * - R6
     - A swapped-weight fault on identical bars, or on one view only, misses the simulated netlist or fails LVS instead.
     - medium
     - One bit-to-leg table feeds both the DAC netlist writer and its layout, and the fault swaps that entry.
     - Planned: the swapped_msb_weights fault, LVS-clean and failing dac_monotonic.
   * - R7
     - Nine input levels scaled for the ideal gain reach only +/-0.52 to +/-0.82 V at slow, so linearity is judged over too small a span.
     - medium
     - The path bench scales its levels from a gain measured in its first window and prints no figure when the outputs do not span +/-1 V.
     - Planned: path bench (linearity) and a test that a short span gives no figure.
