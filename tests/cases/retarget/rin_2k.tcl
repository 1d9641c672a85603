# Rin at 2.0 kOhm, with the plates as they are
integrator_network rina {resistor 2.0e3 w 1.0 units 1}
