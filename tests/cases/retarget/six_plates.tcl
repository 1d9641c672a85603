# Six plates of 1.5 pF a half, with Rin cut to keep tau_i at 2.5 ns
integrator_network rina {resistor 1.667e3 w 1.0 units 1}
integrator_network cfa  {capacitor 1.5e-12 units 6}
