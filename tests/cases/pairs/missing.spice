* The pair's net n is on a device but on no capacitor
.subckt cell p n s q clk vss
Xplate p n cap_cmim l=10u w=10u
C1 p vss 6.0e-15
C2 s vss 30.0e-15
C3 q vss 1.0e-15
C4 clk p 0.1e-15
.ends cell
