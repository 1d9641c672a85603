# child: one rppd bar
cd build/tests/child/bar
units microns
snap internal

cellname create bar
load bar
box 0 0 0 0
magic::gencell sg13g2::rppd r0 w 0.5 l 4 bar 0

writeall force
gds write bar.gds
quit -noprompt
