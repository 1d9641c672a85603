# Four plates of 1 pF a half pinned, where the plate-count rule takes six
integrator_network plates {plates pinned from 4 to 6 aim 0.8e-3}
integrator_network rina   {resistor 2.5e3 w 1.0 units 1}
integrator_network cfa    {capacitor 1e-12 units 4}
