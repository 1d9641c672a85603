# OTA floorplan: rows from the top, each a list of groups. The input row
# sits at the top edge, where the inputs are pinned, to keep the summing
# nodes' wiring short.
source layout/library.tcl

::layout::begin ota
set ::layout::quiet {inp inn}
set ::layout::heavy {vdd vss outp outn}
::layout::pins top {vdd vss ibias vcm inp inn outp outn sensep sensen}
::layout::toward up {inp inn}

::layout::row input {{mos p {mc1 mc5}} {centroid p {m1a m1b}} {mos p {mb2 mc2}}}
::layout::row out {{mos p {m6a m5 m6b}}}
::layout::row loads {{mos n {m7a}} {centroid n {m3a m3b m4a m4b}} {mos n {m7b}}}
::layout::row bias {{cap a {csa cca}} {mos n {mb0 mc3 mc4 mb1}} {cap b {ccb csb}}}
::layout::row strings {{res a {rsa rza}} {res b {rsb rzb}}}

::layout::finish
quit -noprompt
