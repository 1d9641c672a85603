# Integrator floorplan: the finished network over the finished OTA, joined
# in the channel between them. The inputs and clocks are pinned at the top,
# away from the OTA, and the supplies are strapped at both sides.
source layout/library.tcl

::layout::begin integrator
set ::layout::quiet {sump sumn inp inn}
set ::layout::noisy {rst rstb}
set ::layout::heavy {vdd vss outp outn}
::layout::strap {vdd vss}
::layout::pins top {inp inn rst rstb}

::layout::row network {{cell integrator_network {}}}
::layout::row ota {{cell ota {inp sump inn sumn sensep outp sensen outn}}}

::layout::finish
quit -noprompt
