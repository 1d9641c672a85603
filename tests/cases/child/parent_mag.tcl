# parent: the bar read from the .mag that Magic wrote when drawing it
cd build/tests/child/parent_mag
units microns
snap internal

addpath ../bar
cellname create parent
load parent
box 0 0 0 0
getcell bar child 0 0

gds write parent.gds
quit -noprompt
