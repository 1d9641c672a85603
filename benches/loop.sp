* loop: differential and common-mode loop gain of the integrator with reset open

* supplies, bias and controls
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 20u
vcm vcm 0 {vdd/2}
vrst rst 0 0
vrstb rstb 0 {vdd}

* The OTA and its network are composed here so that the probe can sit
* between the OTA's outputs (dp, dn) and their load (outp, outn). The
* sense ports take the load side, so the common-mode loop passes the
* probe too. The inputs are held at vcm by an ideal source.
xota vdd vss ibias vcm sump sumn dp dn outp outn ota
xnet vdd vss vcm vcm sump sumn outp outn rst rstb integrator_network
cop outp 0 50f
con outn 0 50f

* Tian probe: a series voltage and a shunt current into the load side,
* each side of the pair, switched on one at a time below
vpp dp outp dc 0 ac 0
vpn dn outn dc 0 ac 0
ipp 0 outp dc 0 ac 0
ipn 0 outn dc 0 ac 0

.control
op

* differential: voltage, then current
alter vpp acmag = 0.5
alter vpn acmag = 0.5
alter vpn acphase = 180
ac dec 40 1k 10G
alter vpp acmag = 0
alter vpn acmag = 0
alter ipp acmag = 0.5
alter ipn acmag = 0.5
alter ipn acphase = 180
ac dec 40 1k 10G

* common mode: voltage, then current
alter ipp acmag = 0
alter ipn acmag = 0
alter ipn acphase = 0
alter vpp acmag = 0.5
alter vpn acmag = 0.5
alter vpn acphase = 0
ac dec 40 1k 10G
alter vpp acmag = 0
alter vpn acmag = 0
alter ipp acmag = 0.5
alter ipn acmag = 0.5
ac dec 40 1k 10G

* return ratios from the two injections, T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv_diff = -(ac1.v(dp) - ac1.v(dn)) / (ac1.v(outp) - ac1.v(outn))
let id_diff = ac2.i(vpp) - ac2.i(vpn)
let ti_diff = -id_diff / (id_diff + 1)
let t_diff = (tv_diff * ti_diff - 1) / (tv_diff + ti_diff + 2)
let tv_cm = -(ac3.v(dp) + ac3.v(dn)) / (ac3.v(outp) + ac3.v(outn))
let id_cm = ac4.i(vpp) + ac4.i(vpn)
let ti_cm = -id_cm / (id_cm + 1)
let t_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)
let re_diff = real(t_diff)
let im_diff = imag(t_diff)
let re_cm = real(t_cm)
let im_cm = imag(t_cm)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop.txt re_diff im_diff re_cm im_cm
echo "loop data written"
.endc
.end
