# Integrator network: input resistors, feedback capacitors and reset
# switches around the OTA's summing nodes (sump, sumn)

ports {vdd vss inp inn sump sumn outp outn rst rstb}

entries {
    rina {inp sump vss}
    rinb {inn sumn vss}
    cfa  {sump outn}
    cfb  {sumn outp}
    swna {sump rst outn vss}
    swpa {sump rstb outn vdd}
    swnb {sumn rst outp vss}
    swpb {sumn rstb outp vdd}
}
