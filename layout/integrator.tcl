# Integrator floorplan: the finished reset driver over the finished network
# over the finished OTA, each joined to the next in the channel between
# them. The inputs and the reset are pinned at the top, away from the OTA.
source layout/library.tcl

::layout::begin integrator
set ::layout::quiet {sump sumn inp inn}
set ::layout::noisy {reset rst rstb}
set ::layout::heavy {vdd vss outp outn}
::layout::pins top {inp inn reset}

::layout::row driver {{cell reset_driver {}}}
::layout::row network {{cell integrator_network {}}}
::layout::row ota {{cell ota {inp sump inn sumn sensep outp sensen outn}}}

::layout::finish
quit -noprompt
