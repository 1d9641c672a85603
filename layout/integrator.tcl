# Integrator floorplan: the finished reset driver over the finished
# network over the finished OTA, each joined to the next in the channel
# between them, where the network's summing nodes drop onto the OTA's
# inputs. The reset and the supplies are pinned at the top, the inputs
# leave by the sides as the network's do, and the supplies are strapped
# at both sides.
source layout/library.tcl

::layout::begin integrator
set ::layout::quiet {sump sumn inp inn}
set ::layout::noisy {reset rst rstb}
set ::layout::heavy {vdd vss outp outn}
set ::layout::guarded 1
::layout::strap {vdd vss}
::layout::pins top {vdd vss reset}
::layout::pins left {inn}
::layout::pins right {inp}

::layout::row driver {{cell reset_driver {}}}
::layout::row network {{cell integrator_network {}}}
::layout::row ota {{cell ota {inp sump inn sumn sensep outp sensen outn}}}

::layout::finish
quit -noprompt
