* startup: integrator with its reset closed, from a seeded second state and from a supply ramp

* operating point on steady supplies
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 20u
vcm vcm 0 {vdd/2}
vreset reset 0 {vdd}
xdut vdd vss ibias vcm vcm vcm outp outn reset integrator
cop outp 0 50f
con outn 0 50f

* The seed puts the summing nodes, the outputs and the first-stage
* outputs where the second state holds them (design review R15). It
* replaces the usual nodeset at vcm, which would pull the same nodes back
* to the normal state.
.nodeset v(xdut.sump)={vdd - 0.9} v(xdut.sumn)={vdd - 0.9}
.nodeset v(outp)={vdd - 0.75} v(outn)={vdd - 0.75}
.nodeset v(xdut.xota.x1a)=0.2 v(xdut.xota.x1b)=0.2

* second copy, powered up from 0 V in 1 us with bias, vcm and reset following
vddr vddr 0 pwl(0 0 1u {vdd})
ibr vddr ibiasr pwl(0 0 1u 20u)
vcmr vcmr 0 pwl(0 0 1u {vdd/2})
vresetr resetr 0 pwl(0 0 1u {vdd})
xramp vddr vss ibiasr vcmr vcmr vcmr outpr outnr resetr integrator
copr outpr 0 50f
conr outnr 0 50f

.control
* The extracted integrator's operating point needs ngspice's transient
* fallback, whose default steps fail at fast (ff, -40 C) since the driver
* joined the cell; 1 ns steps over 200 ns converge and settle. The
* fallback runs only after the seeded Newton iteration and the stepping
* have failed.
optran 0 1 1 1n 200n 0
op

* ngspice drops a nodeset on a net that does not exist with no more than
* a warning, so every seeded net is read here, where a missing one is an
* error and voids the run.
let seeded = v(xdut.sump) + v(xdut.sumn) + v(xdut.xota.x1a) + v(xdut.xota.x1b)
print v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(xdut.xota.x1a) v(xdut.xota.x1b)

let op_outp = v(outp)
let op_outn = v(outn)
let op_vcm = v(vcm)
let op_supply = -i(vdd)
echo "op_outp = $&op_outp" > startup.txt
echo "op_outn = $&op_outn" >> startup.txt
echo "op_vcm = $&op_vcm" >> startup.txt
echo "op_supply = $&op_supply" >> startup.txt

* The ramped copy starts with every node at 0 V, which is its operating
* point at t = 0, so the transient needs no uic.
tran 1n 2u 0 10n
let last = length(time) - 1
let ramp_outp = v(outpr)[last]
let ramp_outn = v(outnr)[last]
let ramp_vcm = v(vcmr)[last]
let ramp_supply = -i(vddr)[last]
echo "ramp_outp = $&ramp_outp" >> startup.txt
echo "ramp_outn = $&ramp_outn" >> startup.txt
echo "ramp_vcm = $&ramp_vcm" >> startup.txt
echo "ramp_supply = $&ramp_supply" >> startup.txt
echo "startup data written"
.endc
.end
