# Integrator floorplan: the finished OTA over the finished network, joined
# in the channel between them
source layout/library.tcl

::layout::begin integrator
set ::layout::quiet {sump sumn inp inn}
set ::layout::noisy {rst rstb}
set ::layout::heavy {vdd vss outp outn}

::layout::row ota {{cell ota {inp sump inn sumn sensep outp sensen outn}}}
::layout::row network {{cell integrator_network {}}}

::layout::finish
quit -noprompt
