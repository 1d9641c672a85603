# Rin at 2.0 kOhm with the rule's six plates a half, pinned
integrator_network plates {plates pinned from 4 to 6 aim 0.8e-3}
integrator_network rina   {resistor 2.0e3 w 1.5 units 1}
integrator_network cfa    {capacitor 1.5e-12 units 6}
