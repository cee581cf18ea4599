comparator offset, decision time and energy
.csparam vsupply={vdd}
.csparam period=10e-9
.csparam ncycles=50
.csparam tstart=20e-9
.csparam lsb=1.953e-3
.csparam tstep=10e-12
.csparam e0time={tstart-1n}
.csparam e1time={tstart+49*period-1n}
.param period=10n tstart=20n tramp={49*period}
vsup vdd 0 {vdd}
vload vddl 0 {vdd}

* differential ramp on the bottom plates, centre and half span set per pass
vunit unit 0 pwl(0 0 {tstart} 0 {tstart+tramp} 1)
vcentre centre 0 0
vhalf half 0 20m
bbotp botps 0 v = {vcm} + v(half)*v(unit)
bbotn botns 0 v = {vcm} - v(half)*v(unit)
rbotp botps botp 50
rbotn botns botn 50
xarrayp inp botp cap_cmim w=36u l=36u
xarrayn inn botn cap_cmim w=36u l=36u

* top plates float, set only at dc to the start of the ramp
bbiasp biasp 0 v = {vcm} + (v(centre) - v(half))/2
bbiasn biasn 0 v = {vcm} - (v(centre) - v(half))/2
rbiasp inp biasp 1g
rbiasn inn biasn 1g

* clock, first rising edge at tstart
vclk clks 0 pulse(0 {vdd} {tstart-50p} 100p 100p {period/2-100p} {period})
rclk clks clk 50

xdut inp inn clk outp outn vdd 0 comparator

* next stage held idle, its inputs as the load
xload vddl 0 outp outn compclk ready decision vddl 0 clockgen

.option method=gear reltol=1e-4 interp
.save v(clk) v(clks) v(outp) v(outn) v(inp) v(inn) i(vsup)
.control
set pass = 0
set found = 1
repeat 2
  if $found < 0.5
    break
  end
  if $pass > 0
    alter vcentre = $centre_est
    alter vhalf = 1.6m
  end
  tran 10p 525n
  let th = vsupply/2
  let vdiff = v(inp) - v(inn)
  let vin = vector(ncycles)
  let dec = vector(ncycles)
  let k = 0
  while k < ncycles
    let iedge = floor((tstart - 150e-12 + k*period)/tstep + 0.5)
    let ilate = floor((tstart + k*period + period/2 - 500e-12)/tstep + 0.5)
    let vin[k] = vdiff[iedge]
    let dec[k] = v(outp)[ilate] gt th
    let k = k + 1
  end

* transition band, first cycle skipped
  let firsthigh = -1
  let lastlow = -1
  let k = 1
  while k < ncycles
    if dec[k] > 0.5
      if firsthigh < 0
        let firsthigh = k
      end
    else
      let lastlow = k
    end
    let k = k + 1
  end
  set found = 0
  if firsthigh > 1
    if lastlow < ncycles - 1
      set found = 1
      let offset = (vin[firsthigh] + vin[lastlow])/2
      set centre_est = $&offset
    end
  end
  set pass = 1
end

if $found > 0.5
  let offset_mv = offset*1e3
  echo "offset_mv = $&offset_mv"

* comparator energy per decision, clock input included
  let eclk = integ(v(clk)*(v(clks)-v(clk))/50)
  let esup = -vsupply*integ(i(vsup))
  meas tran eclk0 find eclk at=$&e0time
  meas tran eclk1 find eclk at=$&e1time
  meas tran esup0 find esup at=$&e0time
  meas tran esup1 find esup at=$&e1time
  let energy_fj = 1e15*(eclk1 - eclk0 + esup1 - esup0)/(ncycles - 1)
  echo "energy_fj = $&energy_fj"

* cycles nearest to +0.5 LSB and -0.5 LSB about the offset
  let kp = 1
  let kn = 1
  let k = 1
  while k < ncycles
    if abs(vin[k] - offset - lsb/2) < abs(vin[kp] - offset - lsb/2)
      let kp = k
    end
    if abs(vin[k] - offset + lsb/2) < abs(vin[kn] - offset + lsb/2)
      let kn = k
    end
    let k = k + 1
  end
  let overdrive_p_mv = (vin[kp] - offset)*1e3
  let overdrive_n_mv = (vin[kn] - offset)*1e3
  echo "overdrive_p_mv = $&overdrive_p_mv"
  echo "overdrive_n_mv = $&overdrive_n_mv"
  let tp0 = tstart + kp*period - 1e-9
  let tp1 = tp0 + period/2 + 1e-9
  let tn0 = tstart + kn*period - 1e-9
  let tn1 = tn0 + period/2 + 1e-9
  meas tran tclkp when v(clk)=th rise=1 from=$&tp0 to=$&tp1
  meas tran toutp when v(outp)=th rise=1 from=$&tp0 to=$&tp1
  meas tran tclkn when v(clk)=th rise=1 from=$&tn0 to=$&tn1
  meas tran toutn when v(outn)=th rise=1 from=$&tn0 to=$&tn1
  let dp = (toutp - tclkp)*1e9
  let dn = (toutn - tclkn)*1e9
  let decision_ns = dp
  if dn > dp
    let decision_ns = dn
  end
  echo "decision_ns = $&decision_ns"

* kickback onto the top plates during the +0.5 LSB cycle
  let vcom = (v(inp) + v(inn))/2
  let tk = tp1 + period/2 - 1e-9
  meas tran vd0 find vdiff at=$&tp0
  meas tran vdmax max vdiff from=$&tp0 to=$&tp1
  meas tran vdmin min vdiff from=$&tp0 to=$&tp1
  meas tran vd1 find vdiff at=$&tk
  meas tran vc0 find vcom at=$&tp0
  meas tran vcmax max vcom from=$&tp0 to=$&tp1
  meas tran vcmin min vcom from=$&tp0 to=$&tp1
  let kick_diff_uv = 1e6*max(abs(vdmax - vd0), abs(vdmin - vd0))
  let kick_cm_mv = 1e3*max(abs(vcmax - vc0), abs(vcmin - vc0))
  echo "kickback_diff_uv = $&kick_diff_uv"
  echo "kickback_cm_mv = $&kick_cm_mv"
end
.endc
.end
