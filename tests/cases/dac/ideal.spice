* Stand-in DAC for the bench's own tests: an R-2R ladder of ideal 10 kOhm
* bars, ideal switches and an ideal cross switch. msb_scale sets both bars
* of the MSB leg.
.param msb_scale=1.0
.subckt dac vdd vss refp refn sign b5 b4 b3 b2 b1 b0 half thp thn
rl6a j6 m6 {10k * msb_scale}
rl6b m6 s6 {10k * msb_scale}
bs6 s6 0 v = v(refn) + u(v(b5) - v(vdd) / 2) * (v(refp) - v(refn))
rl5a j5 m5 {10k}
rl5b m5 s5 {10k}
bs5 s5 0 v = v(refn) + u(v(b4) - v(vdd) / 2) * (v(refp) - v(refn))
rl4a j4 m4 {10k}
rl4b m4 s4 {10k}
bs4 s4 0 v = v(refn) + u(v(b3) - v(vdd) / 2) * (v(refp) - v(refn))
rl3a j3 m3 {10k}
rl3b m3 s3 {10k}
bs3 s3 0 v = v(refn) + u(v(b2) - v(vdd) / 2) * (v(refp) - v(refn))
rl2a j2 m2 {10k}
rl2b m2 s2 {10k}
bs2 s2 0 v = v(refn) + u(v(b1) - v(vdd) / 2) * (v(refp) - v(refn))
rl1a j1 m1 {10k}
rl1b m1 s1 {10k}
bs1 s1 0 v = v(refn) + u(v(b0) - v(vdd) / 2) * (v(refp) - v(refn))
rl0a j0 m0 {10k}
rl0b m0 s0 {10k}
bs0 s0 0 v = v(refn) + u(v(half) - v(vdd) / 2) * (v(refp) - v(refn))
rta j0 mt 10k
rtb mt refn 10k
rs6 j5 j6 10k
rs5 j4 j5 10k
rs4 j3 j4 10k
rs3 j2 j3 10k
rs2 j1 j2 10k
rs1 j0 j1 10k
bp thp 0 v = v(j6) + u(v(sign) - v(vdd) / 2) * (v(refn) - v(j6))
bn thn 0 v = v(refn) + u(v(sign) - v(vdd) / 2) * (v(j6) - v(refn))
.ends dac
