* A capacitor's value with a stray letter
.subckt cell p n s q clk vss
C1 p vss 6.0e-15
C2 p n 2.0e-15x
C3 n vss 8.0e-15
.ends cell
