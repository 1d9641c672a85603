# Integrator network floorplan: the reset switches and input resistors,
# then the feedback plates of both halves interleaved over two rows, as
# many as the sizes give. The inputs and clocks leave at the top, and the
# summing nodes and outputs at the bottom, towards the OTA.
source layout/library.tcl

::layout::begin integrator_network
set ::layout::quiet {sump sumn inp inn}
set ::layout::noisy {rst rstb}
set ::layout::heavy {vdd vss outp outn}
::layout::pins top {vss inp inn rst rstb}
::layout::pins bottom {vdd vss sump sumn outp outn}
::layout::toward up {rst rstb inp inn}

# room beside the plates for the risers of the summing nodes, outputs and supplies
set ::layout::plate_side 8.0

::layout::row switches {{tgate {swna swpa}} {resarray {rina rinb}} {tgate {swpb swnb}}}
lassign [::layout::plate_rows cfa cfb] upper lower
::layout::row upper [list [list caprow $upper {outn outp}]]
::layout::row lower [list [list caprow $lower {outp outn} down]]

::layout::finish
quit -noprompt
