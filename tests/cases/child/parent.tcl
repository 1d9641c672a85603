# parent: the bar read from its finished GDS, and a shorter bar of its own
source layout/child.tcl
cd build/tests/child/parent
units microns
snap internal

cellname create parent
load parent
::layout::child bar ../gds/bar.gds
box 0 0 0 0
getcell bar child 0 0

box 6 0 6 0
magic::gencell sg13g2::rppd r1 w 0.5 l 2 bar 0

gds write parent.gds
quit -noprompt
