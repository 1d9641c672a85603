* ota_ac: open-loop AC of the OTA, loaded as in the integrator

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 20u
vcm vcm 0 {vdd/2}

* The differential DC point is held by a servo through a 1 Meg and 1 F low-pass,
* which is open above a microhertz. Its input common mode stays at vcm, because
* feedback from the outputs' common mode would fight the CMFB.
eerr err 0 outp outn 1
rservo err lpf 1meg
cservo lpf 0 1
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
eip inp sp lpf 0 -0.5
ein inn sn lpf 0 0.5

xdut vdd vss ibias vcm inp inn outp outn outp outn ota

* integrator load: Cf to a node tied to ground through Rin, and the comparator
cfp outp lp 1p
rlp lp 0 2.5k
cfn outn ln 1p
rln ln 0 2.5k
ccp outp 0 50f
ccn outn 0 50f

.control
op
ac dec 50 1 10G
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
meas ac dc_gain_db find vdb(gain) at=10
meas ac unity_hz when vdb(gain)=0 cross=last
meas ac phase_rad find vp(gain) when vdb(gain)=0 cross=last
let unity_mhz = unity_hz / 1e6
let phase_deg = 180 + phase_rad * 180 / pi
echo "dc_gain_db = $&dc_gain_db"
echo "unity_mhz = $&unity_mhz"
echo "phase_deg = $&phase_deg"
.endc
.end
