* Plates and gates beside little wiring: p carries 1.5 fF of capacitors,
* and the two cap_cmim plates on it (about 0.5 pF together) are devices.
* C2 continues on a second line.
.subckt cell p n s q clk vss
Xtop p n cap_cmim l=12.85u w=12.85u
Xbottom n p cap_cmim l=12.85u w=12.85u
Xpair1 n p s vdd sg13_hv_pmos w=8.15u l=0.6u
Xsense p s vss rppd l=24.35u w=0.5u
Rfloat0 s 0 1e15
C1 p vss 1.0e-15
C2 p n
+ 0.5e-15
.ends cell
