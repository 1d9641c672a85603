* Each figure just inside its aim: p 10.499 fF against n 10.000 fF (4.99 %),
* s 34.999 fF, clk to p 0.100 fF and to n 0.051 fF (0.049 fF apart)
.subckt cell p n s q clk vss
Xplate p n cap_cmim l=10u w=10u
Xswitch p clk s vss sg13_hv_nmos w=1u l=0.45u
C1 p vss 6.0e-15
C2 p n 2.0e-15
C3 p s 2.399e-15
C4 clk p 0.1e-15
C5 n vss 7.949e-15
C6 clk n 0.051e-15
C7 s vss 32.6e-15
C8 q vss 1.0e-15
C9 clk vss 5.0e-15
.ends cell
