* Devices only, no extracted capacitor
.subckt cell p n s q clk vss
Xplate p n cap_cmim l=10u w=10u
Xswitch p clk s vss sg13_hv_nmos w=1u l=0.45u
.ends cell
