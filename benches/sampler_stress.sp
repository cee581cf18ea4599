sampler device stress over an input ramp from -0.1 to 1.1 V

.csparam vsupply={vdd}

vsup vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 0.2u 100p 100p 249.9n 1u)
rclk clksrc clks 50
xinv clksb clks vdd 0 sg13g2_inv_1

* slow ramp, tracks at -0.1 V first and at 1.1 V last
vsig src 0 pwl(0 -0.1 0.2u -0.1 6.2u 1.1 7.2u 1.1)
rsig src vin 50

xarray top 0 cap_cmim w=36u l=36u
cload top 0 40f

* the opposite side's top plate, held by its own array
xarrayo opposite 0 cap_cmim w=36u l=36u

xdut vin top opposite clks clksb vdd 0 sampler

.option method=gear reltol=1e-4
.save v(vin) v(top) v(clks) v(clksb) v(vdd) v(xdut.gate) v(xdut.boost) v(xdut.bottom)
+ v(xdut.pgate) v(xdut.tail) v(xdut.release)
.tran 0.2n 6.6u

.control
run
* the switch channel counts as formed 0.4 V above its lower terminal
let vss = 0*v(vdd)
let gate = v(xdut.gate)
let boost = v(xdut.boost)
let bottom = v(xdut.bottom)
let pgate = v(xdut.pgate)
let tail = v(xdut.tail)
let release = v(xdut.release)
let clkb = v(clksb)
let clk = v(clks)
let supply = v(vdd)
let input = v(vin)
let plate = v(top)

* every device as drain gate source bulk, worst pair over the run
let stress_v = 0
let k = 0
while k < 12
  if k = 0
    set device = main
    let d = plate
    let g = gate
    let s = input
    let b = vss
  end
  if k = 1
    set device = charge
    let d = boost
    let g = gate
    let s = supply
    let b = boost
  end
  if k = 2
    set device = bottom
    let d = bottom
    let g = release
    let s = vss
    let b = vss
  end
  if k = 3
    set device = sensen
    let d = release
    let g = tail
    let s = vss
    let b = vss
  end
  if k = 4
    set device = sensep
    let d = release
    let g = tail
    let s = supply
    let b = supply
  end
  if k = 5
    set device = connect
    let d = gate
    let g = pgate
    let s = boost
    let b = boost
  end
  if k = 6
    set device = input
    let d = bottom
    let g = gate
    let s = input
    let b = bottom
  end
  if k = 7
    set device = pgatelow
    let d = pgate
    let g = gate
    let s = bottom
    let b = bottom
  end
  if k = 8
    set device = pgatestart
    let d = pgate
    let g = clk
    let s = bottom
    let b = vss
  end
  if k = 9
    set device = pgatehigh
    let d = pgate
    let g = clk
    let s = supply
    let b = supply
  end
  if k = 10
    set device = protect
    let d = gate
    let g = supply
    let s = tail
    let b = tail
  end
  if k = 11
    set device = discharge
    let d = tail
    let g = clkb
    let s = vss
    let b = vss
  end
  let pair = abs(g - s)
  let pair = (pair + abs(g - d) + abs(pair - abs(g - d)))/2
  let pair = (pair + abs(d - s) + abs(pair - abs(d - s)))/2
  let pair = (pair + abs(d - b) + abs(pair - abs(d - b)))/2
  let pair = (pair + abs(s - b) + abs(pair - abs(s - b)))/2
  let gatebulk = abs(g - b)
  if k = 0
    let switch_gate_bulk_v = vecmax(gatebulk)
    let formed = (g - (s + d - abs(s - d))/2) gt 0.4
    let gatebulk = gatebulk*(1 - formed)
  end
  let pair = (pair + gatebulk + abs(pair - gatebulk))/2
  let worst = vecmax(pair)
  echo "worst pair of $device: $&worst"
  if worst > stress_v
    let stress_v = worst
  end
  let k = k + 1
end
echo "stress_v = $&stress_v"
echo "switch_gate_bulk_v = $&switch_gate_bulk_v"
.endc
.end
