comparator offset, decision time and energy
.csparam vsupply={vdd}
.csparam period=10e-9
.csparam ncycles=400
.csparam tstart=20e-9
.csparam lsb=1.953e-3
.param period=10n ramp=32m tstart=20n tramp={400*period}
vsup vdd 0 {vdd}
vload vddl 0 {vdd}

* bottom plates ramp differentially, top plates float on the arrays
vbotp botps 0 pwl(0 {vcm-ramp/4} {tstart} {vcm-ramp/4} {tstart+tramp} {vcm+ramp/4})
vbotn botns 0 pwl(0 {vcm+ramp/4} {tstart} {vcm+ramp/4} {tstart+tramp} {vcm-ramp/4})
rbotp botps botp 50
rbotn botns botn 50
xarrayp inp botp cap_cmim w=36u l=36u
xarrayn inn botn cap_cmim w=36u l=36u
vbias bias 0 {vcm}
rbiasp inp bias 1g
rbiasn inn bias 1g

* clock, first rising edge at tstart
vclk clks 0 pulse(0 {vdd} {tstart-50p} 100p 100p {period/2-100p} {period})
rclk clks clk 50

xdut inp inn clk outp outn vdd 0 comparator

* next stage held idle, its inputs as the load
xload vddl 0 outp outn compclk ready decision vddl 0 clockgen

.option method=gear reltol=1e-4
.save v(clk) v(clks) v(outp) v(outn) v(inp) v(inn) i(vsup)
.control
let tstep = 10e-12
tran 10p {tstart+tramp+5n} 0 20p
let th = vsupply/2

* comparator energy per decision, clock input included
let eclk = integ(v(clk)*(v(clks)-v(clk))/50)
let esup = -vsupply*integ(i(vsup))
meas tran eclk0 find eclk at=$&tstart
meas tran eclk1 find eclk at=$&tramp
meas tran esup0 find esup at=$&tstart
meas tran esup1 find esup at=$&tramp
let energy_fj = 1e15*(eclk1 - eclk0 + esup1 - esup0)/(ncycles - 2)
* tramp is the time of edge ncycles - 2
echo "energy_fj = $&energy_fj"

* sample each cycle
let vdiff = v(inp) - v(inn)
linearize v(outp) v(outn) vdiff
let npts = length(time)
let vin = vector(ncycles)
let dec = vector(ncycles)
let k = 0
while k < ncycles
  let iedge = floor((tstart - 150e-12 + k*period)/tstep + 0.5)
  let ilate = floor((tstart + k*period + period/2 - 500e-12)/tstep + 0.5)
  let vin[k] = vdiff[iedge]
  let dec[k] = v(outp)[ilate] > th
  let k = k + 1
end

* offset from the transition band
let firsthigh = -1
let lastlow = -1
let k = 0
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
if firsthigh > 0
  if lastlow < ncycles - 1
    let offset = (vin[firsthigh] + vin[lastlow])/2
    let offset_mv = offset*1e3
    let band = lastlow - firsthigh + 1
    echo "offset_mv = $&offset_mv"
    echo "band_cycles = $&band"

*   cycles nearest to +0.5 LSB and -0.5 LSB about the offset
    let kp = 0
    let kn = 0
    let k = 0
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
    setplot tran1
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

*   kickback onto the top plates during the +0.5 LSB cycle
    let vdiff = v(inp) - v(inn)
    let vcom = (v(inp) + v(inn))/2
    meas tran vd0 find vdiff at=$&tp0
    meas tran vdmax max vdiff from=$&tp0 to=$&tp1
    meas tran vdmin min vdiff from=$&tp0 to=$&tp1
    meas tran vc0 find vcom at=$&tp0
    meas tran vcmax max vcom from=$&tp0 to=$&tp1
    meas tran vcmin min vcom from=$&tp0 to=$&tp1
    let kick_diff_uv = 1e6*max(abs(vdmax - vd0), abs(vdmin - vd0))
    let kick_cm_mv = 1e3*max(abs(vcmax - vc0), abs(vcmin - vc0))
    echo "kickback_diff_uv = $&kick_diff_uv"
    echo "kickback_cm_mv = $&kick_cm_mv"
  end
end
.endc
.end
