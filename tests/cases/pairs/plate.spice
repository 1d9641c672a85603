* A MIM plate written as a C element with its model, which is a device
.subckt cell p n s q clk vss
C1 p vss 6.0e-15
C2 p n cap_cmim
C3 n vss 8.0e-15
.ends cell
