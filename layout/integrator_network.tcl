# Integrator network floorplan: the reset switches and input resistors,
# then the feedback plates of both halves interleaved over two rows
source layout/library.tcl

::layout::begin integrator_network
set ::layout::quiet {sump sumn inp inn}
set ::layout::noisy {rst rstb}
set ::layout::heavy {vdd vss outp outn}
::layout::pins top {vdd vss inp inn sump sumn outp outn rst rstb}
::layout::toward up {rst rstb}

::layout::row switches {{tgate {swna swpa}} {resarray {rina rinb}} {tgate {swpb swnb}}}
::layout::row upper {{caprow {cfa cfa cfb cfb}}}
::layout::row lower {{caprow {cfb cfb cfa cfa}}}

::layout::finish
quit -noprompt
