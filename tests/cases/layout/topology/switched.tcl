# A mirrored integrator network in small: input resistors, feedback plates
# and reset switches around two summing nodes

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
