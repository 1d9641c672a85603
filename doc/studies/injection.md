# Reset injection and summing-node capacitance

The reset bench's injection figure is the change of the voltage on Cf across the switches' opening, less the input charge that arrives after their mid-edge. After extraction it misses its 1.0 mV at fast_hot and slow_bcs (doc/integrator.md, Layout). This study runs the reset bench on the schematic cells with a capacitor added from each summing node to vss. It runs the network as sized and a network with twice Cf (eight plates a half) and half Rin (two bars in parallel), which keeps tau_i. All figures come from

    tclsh doc/studies/injection.tcl

run from the project root. It takes about 100 s on one core and leaves its runs under build/studies/injection.

| corner | network | no extra | 30 fF extra | 60 fF extra |
| --- | --- | --- | --- | --- |
| fast | as sized | 0.135 mV | 0.629 mV | 1.122 mV |
| fast | twice Cf, half Rin | 1.084 mV | 0.835 mV | 0.586 mV |
| fast_hot | as sized | 0.587 mV | 1.189 mV | 1.788 mV |
| fast_hot | twice Cf, half Rin | 0.912 mV | 0.607 mV | 0.302 mV |
| slow_bcs | as sized | 0.440 mV | 1.070 mV | 1.697 mV |
| slow_bcs | twice Cf, half Rin | 1.235 mV | 0.918 mV | 0.601 mV |

As sized, every 30 fF on the summing nodes adds 0.5 to 0.6 mV. With twice Cf and half Rin the added capacitance lowers the figure instead, from a starting point near 1 mV. The figure is therefore the sum of at least two terms of opposite sign: the input charge that the summing-node capacitance takes when the virtual ground moves at the opening, and a term from the switches themselves that grows with the current through them. The extracted integrator, with 55 to 60 fF of summing-node wiring, sits at 1.20 mV at fast_hot. A design that meets the row after extraction must set these two terms against each other over the corners, not only shrink the wiring. This study changes no cell.
