* past.spice with p and n exchanged: n 10.501 fF against p 10.000 fF,
* clk to n 0.100 fF and to p 0.049 fF
.subckt cell p n s q clk vss
Xplate n p cap_cmim l=10u w=10u
Xswitch n clk s vss sg13_hv_nmos w=1u l=0.45u
C1 n vss 6.0e-15
C2 n p 2.0e-15
C3 n s 2.401e-15
C4 clk n 0.1e-15
C5 p vss 7.951e-15
C6 clk p 0.049e-15
C7 s vss 32.6e-15
C8 q vss 1.0e-15
C9 clk vss 5.0e-15
.ends cell
