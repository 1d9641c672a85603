# Reset driver floorplan: rstb's PMOS inverters, the NMOS inverters of
# both paths, rst's PMOS inverters with the PMOS final stages, the bias
# diodes with the NMOS final stages, and the bias capacitors. The logic
# input comes in at the top, and rst, rstb and ibias are pinned at the
# bottom, towards the network's switches and the OTA.
source layout/library.tcl

::layout::begin reset_driver
set ::layout::quiet {ibias}
set ::layout::noisy {reset a1 a2 a b1 b2 b3 b xn xp rst rstb}
set ::layout::heavy {vdd vss}
::layout::pins top {vdd vss reset}
::layout::pins bottom {vdd vss ibias rst rstb}

::layout::row inverters_p {{mos p {mb1p mb2p mb3p mb4p}}}
::layout::row inverters_n {{mos n {ma1n ma2n ma3n}} {mos n {mb1n mb2n mb3n mb4n}}}
::layout::row final_p {{mos p {ma1p ma2p ma3p}} {mos p {mpr}} {mos p {mpw mps}}}
::layout::row bias {{mos p {mpb}} {mos p {mpc}} {mos n {mr}} {mos n {mnb}} {mos n {mnw}} {mos n {mns}} {mos n {mnr}}}
::layout::row capacitors {{mos p {cdp}} {mos n {cdn}}}

::layout::finish
quit -noprompt
