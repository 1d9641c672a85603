* reset: charge left on Cf after an over-range window, and the step left by the opening switch

* window timing: the logic-level reset falls td after each 50 ns cycle
* starts and rises a window later, with ramps of 100 ps
.param td = 1.5n
.param window = 25n
.param ramp = 0.1n
.csparam td = {td}
.csparam window = {window}
.csparam supply = {vdd}

* input levels: over-range clips the outputs, full scale ends near 1 V
.param over = 0.4
.param full = 0.13

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 20u
vcm vcm 0 {vdd/2}

* reset closed from the start, open for a window in every cycle
vreset reset 0 pulse({vdd} 0 {td} {ramp} {ramp} {window - ramp} {2 * window})

* Cycles of 50 ns from 0: 0 with no input, 1 and 2 over-range of each
* sign during their windows, 3 with no input, 4 and 5 full scale of each
* sign. The full-scale inputs start 8 ns before their windows, so the
* switches open with current flowing. nicktrim reset reads the cycles in
* this order.
vd vd 0 pwl(0 0
+ {2 * window + td} 0 {2 * window + td + 0.5n} {over}
+ {3 * window + td} {over} {3 * window + td + 0.5n} 0
+ {4 * window + td} 0 {4 * window + td + 0.5n} {-over}
+ {5 * window + td} {-over} {5 * window + td + 0.5n} 0
+ {8 * window + td - 8n} 0 {8 * window + td - 7.5n} {full}
+ {9 * window + td} {full} {9 * window + td + 0.5n} 0
+ {10 * window + td - 8n} 0 {10 * window + td - 7.5n} {-full}
+ {11 * window + td} {-full} {11 * window + td + 0.5n} 0)
einp inp_s vcm vd 0 0.5
einn inn_s vcm vd 0 -0.5
vip inp_s inp 0
vin inn_s inn 0

xdut vdd vss ibias vcm inp inn outp outn reset integrator
cop outp 0 50f
con outn 0 50f

.control
* The gates' edges last about 80 ps, and nicktrim reset reads their
* crossings to a picosecond. A tighter truncation error puts the time
* points there at a few ps, where the 20 ps step alone leaves 3 ps of
* error in the crossings and 0.3 mV in the injection.
option trtol=0.5
* The extracted integrator's operating point needs ngspice's transient
* fallback, whose default steps fail at fast (ff, -40 C) since the driver
* joined the cell; 1 ns steps over 200 ns converge and settle.
optran 0 1 1 1n 200n 0
let stop = 11 * window + td + 3e-9
tran 20p $&stop
let vcf = (v(xdut.sump) - v(outn)) - (v(xdut.sumn) - v(outp))
let iin = i(vip) - i(vin)
let rst = v(xdut.rst)
let rstb = v(xdut.rstb)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata reset.txt vcf iin rst rstb
echo "td = $&td" > timing.txt
echo "window = $&window" >> timing.txt
echo "vdd = $&supply" >> timing.txt
echo "reset data written"
.endc
.end
