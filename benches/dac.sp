* dac: the 128 signed codes and the half-LSB leg as DC operating points

vdd vdd 0 {vdd}
vss vss 0 0

* floating reference, 320 mV with refn 80 mV below vcm
vrefn refn 0 {vdd/2 - 0.08}
vrefp refp 0 {vdd/2 + 0.24}

* code inputs at logic levels, set by the loop below
vsign sign 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0

xdut vdd vss refp refn sign b5 b4 b3 b2 b1 b0 half thp thn dac

* At the fast corner (-40 C) every operating point needed gmin stepping,
* which made a sample four times slower. A teraohm from each node to
* ground avoids it and moves no level by more than 1 uV.
.options rshunt=1e12

.control
op
let top = v(vdd)
let reference = v(refp) - v(refn)
set high = "$&top"
echo "ref = $&reference" > dac.txt
destroy

* Each operating point makes a plot of its own, so the loop's vectors
* live in the const plot and each point's plot is dropped once read.
setplot const
let high = $high
let sign = 1
while sign >= 0
  let level = high * sign
  alter vsign dc = $&level
  let code = 0
  while code < 64
    let rest = code
    foreach bit vb0 vb1 vb2 vb3 vb4 vb5
      let level = high * (rest % 2)
      alter $bit dc = $&level
      let rest = floor(rest / 2)
    end
    op
    let out = v(thp) - v(thn)
    if sign > 0
      echo "n$&code = $&out" >> dac.txt
    else
      echo "p$&code = $&out" >> dac.txt
    end
    destroy
    setplot const
    let code = code + 1
  end
  let sign = sign - 1
end

* the half-LSB leg alone, at +0 and beside +63
alter vhalf dc = $high
foreach top 0 63
  let rest = $top
  foreach bit vb0 vb1 vb2 vb3 vb4 vb5
    let level = high * (rest % 2)
    alter $bit dc = $&level
    let rest = floor(rest / 2)
  end
  op
  let out = v(thp) - v(thn)
  echo "half$top = $&out" >> dac.txt
  destroy
  setplot const
end
echo "dac data written"
.endc
.end
