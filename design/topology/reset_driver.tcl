# Reset driver: rst and rstb for the switch gates from the logic-level
# reset. Each opening edge is drawn by a current source mirrored from
# ibias, switched at its rail end.

ports {vdd vss ibias reset rst rstb}

entries {
    mr   {pbias ibias vss vss}
    mpb  {pbias pbias vdd vdd}
    mpc  {nbias pbias vdd vdd}
    mnb  {nbias nbias vss vss}
    cdn  {vss nbias vss vss}
    cdp  {vdd pbias vdd vdd}
    ma1n {a1 reset vss vss}
    ma1p {a1 reset vdd vdd}
    ma2n {a2 a1 vss vss}
    ma2p {a2 a1 vdd vdd}
    ma3n {a a2 vss vss}
    ma3p {a a2 vdd vdd}
    mb1n {b1 reset vss vss}
    mb1p {b1 reset vdd vdd}
    mb2n {b2 b1 vss vss}
    mb2p {b2 b1 vdd vdd}
    mb3n {b3 b2 vss vss}
    mb3p {b3 b2 vdd vdd}
    mb4n {b b3 vss vss}
    mb4p {b b3 vdd vdd}
    mpr  {rst a vdd vdd}
    mns  {rst nbias xn vss}
    mnw  {xn a vss vss}
    mnr  {rstb b vss vss}
    mps  {rstb pbias xp vdd}
    mpw  {xp b vdd vdd}
}
