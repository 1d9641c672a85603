# Bit-to-leg table of the threshold DAC: which code bit drives which
# ladder leg. The netlist writer and layout/dac.tcl both read it through
# design/topology/dac.tcl. Leg 6 meets the output junction and weighs
# 32 LSB, each leg below weighs half the one above, and leg 0 is the
# half-LSB leg beside the termination.

b5   leg6
b4   leg5
b3   leg4
b2   leg3
b1   leg2
b0   leg1
half leg0
