# Threshold DAC: a seven-leg R-2R ladder between refp and refn, its bit
# switches and drivers, and the sign cross switch onto thp and thn

ports {vdd vss refp refn sign b5 b4 b3 b2 b1 b0 half thp thn}

# legK is the logic input of leg K's driver, which the bit-to-leg table
# joins to its bit
table ../dac_legs.tcl

entries {
    # ladder: junctions j0 to j6, two bars in each leg and the termination,
    # one between junctions
    rl6  {j6 s6 vss}
    rl5  {j5 s5 vss}
    rl4  {j4 s4 vss}
    rl3  {j3 s3 vss}
    rl2  {j2 s2 vss}
    rl1  {j1 s1 vss}
    rl0  {j0 s0 vss}
    rt   {j0 refn vss}
    rs6  {j5 j6 vss}
    rs5  {j4 j5 vss}
    rs4  {j3 j4 vss}
    rs3  {j2 j3 vss}
    rs2  {j1 j2 vss}
    rs1  {j0 j1 vss}

    # each leg's switch is an inverter between refp and refn, its PMOS in
    # a well of its own on refp
    mp6  {s6 g6 refp refp}
    mn6  {s6 g6 refn vss}
    mp5  {s5 g5 refp refp}
    mn5  {s5 g5 refn vss}
    mp4  {s4 g4 refp refp}
    mn4  {s4 g4 refn vss}
    mp3  {s3 g3 refp refp}
    mn3  {s3 g3 refn vss}
    mp2  {s2 g2 refp refp}
    mn2  {s2 g2 refn vss}
    mp1  {s1 g1 refp refp}
    mn1  {s1 g1 refn vss}
    mp0  {s0 g0 refp refp}
    mn0  {s0 g0 refn vss}

    # bit drivers
    dp6  {g6 leg6 vdd vdd}
    dn6  {g6 leg6 vss vss}
    dp5  {g5 leg5 vdd vdd}
    dn5  {g5 leg5 vss vss}
    dp4  {g4 leg4 vdd vdd}
    dn4  {g4 leg4 vss vss}
    dp3  {g3 leg3 vdd vdd}
    dn3  {g3 leg3 vss vss}
    dp2  {g2 leg2 vdd vdd}
    dn2  {g2 leg2 vss vss}
    dp1  {g1 leg1 vdd vdd}
    dn1  {g1 leg1 vss vss}
    dp0  {g0 leg0 vdd vdd}
    dn0  {g0 leg0 vss vss}

    # sign drivers: signb is the inverse of sign and signd its copy
    sp1  {signb sign vdd vdd}
    sn1  {signb sign vss vss}
    sp2  {signd signb vdd vdd}
    sn2  {signd signb vss vss}

    # cross switch: with sign low the ladder goes to thp and refn to thn,
    # with sign high the other way round
    xan  {j6 signb thp vss}
    xap  {j6 signd thp vdd}
    xbn  {refn signb thn vss}
    xbp  {refn signd thn vdd}
    xcn  {j6 signd thn vss}
    xcp  {j6 signb thn vdd}
    xdn  {refn signd thp vss}
    xdp  {refn signb thp vdd}

    # output plates
    cp   {thp vss}
    cn   {thn vss}
}
