# OTA floorplan: rows from the top, each a list of groups. The cell is
# mirrored about x = 0, so each half of the amplifier sees the same
# wiring. The sense strings sit at the top edge beside their pins, with
# the CMFB pair's gates and the sense plates right below them. The loads
# row takes the first-stage outputs and the CMFB node from the input row
# above it, and the second stage's drivers and sources share the channel
# between the last two rows with the compensation.
source layout/library.tcl

::layout::begin ota
set ::layout::quiet {inp inn}
set ::layout::heavy {vdd vss outp outn}
::layout::mirror {inp inn outp outn x1a x1b za zb sensep sensen}
::layout::strap {vdd vss}
::layout::pins top {vdd vss ibias vcm inp inn outp outn sensep sensen}
::layout::toward up {inp inn vcm}

::layout::row strings {{res a {rsa}} {res b {rsb}}}
::layout::row input {{cap a {csa}} {centroid p {mb2 m1a m1b mc1 mc2}} {cap b {csb}}}
::layout::row loads {{centroid n {m3a m3b m4a m4b mc3 mc4 mb0 mb1} {lines 2 through 1 gap 1.6 counts {mc3 4 mc4 4 mb0 4 mb1 4}}}}
::layout::row drivers {{res a {rza}} {cap a {cca}} {centroid n {m7a m7b} {lines 2 through 1}} {cap b {ccb}} {res b {rzb}}}
::layout::row sources {{centroid p {m6a m6b m5 mc5} {lines 2 counts {m6a 4 m6b 4 m5 4 mc5 4} through 1}}}

::layout::finish
quit -noprompt
