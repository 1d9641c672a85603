# Integrator network floorplan, mirrored about x = 0 with the b half on
# the left, where the OTA has outp. Each half's plates form one block
# beside its transmission gate, and the input resistors lie in the bottom
# row, right above the OTA's inputs. The summing nodes and outputs leave
# at the bottom, the clocks at the top and the inputs at the sides.
source layout/library.tcl

::layout::begin integrator_network
set ::layout::quiet {sump sumn inp inn}
set ::layout::noisy {rst rstb}
set ::layout::heavy {vdd vss outp outn}
set ::layout::guarded 1
::layout::mirror {sump sumn inp inn outp outn}
::layout::pins top {vdd vss rst rstb}
::layout::pins bottom {vdd vss sump sumn outp outn}
::layout::pins left {inn}
::layout::pins right {inp}
::layout::toward up {rst rstb}
::layout::toward down {sump sumn outp outn}

::layout::row switches {{plates b {cfb}} {tgate {swnb swpb}} {tgate {swpa swna}} {plates a {cfa}}}
::layout::row input {{res b {rinb}} {res a {rina}}}

::layout::finish
quit -noprompt
