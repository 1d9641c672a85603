# Integrator: the OTA closed by its network, with the reset driver beside
# the switches. The OTA senses its output common mode at the network side
# of the outputs.

ports {vdd vss ibias vcm inp inn outp outn reset}

instances {
    ota     {ota {vdd vss ibias vcm sump sumn outp outn outp outn}}
    network {integrator_network {vdd vss inp inn sump sumn outp outn rst rstb}}
    driver  {reset_driver {vdd vss ibias reset rst rstb}}
}
