comparator offset, decision time and energy
.csparam vsupply={vdd}
.csparam lsb=1.953e-3
.csparam period=10e-9
.csparam tstart=20e-9
.csparam tstep=50e-12
.csparam ncycles=25
.param period=10n tstart=20n
vsup vdd 0 {vdd}
vload vddl 0 {vdd}

* bottom-plate stimulus: a ramp over each search pass, a step between the two decision-time cycles,
* both bending in a reset phase away from the decisions
vramp ramp 0 pwl(0 0 {tstart-period/4} 0 {tstart+23.75*period} 1)
vstep step 0 pwl(0 0 {tstart+1.5*period+1n} 0 {tstart+1.5*period+2n} 1)
vcentre centre 0 0
vhalf half 0 24m
vjump jump 0 0
bbotp botps 0 v = {vcm} + v(half)*v(ramp) + v(jump)*v(step)
bbotn botns 0 v = {vcm} - v(half)*v(ramp) - v(jump)*v(step)
rbotp botps botp 50
rbotn botns botn 50
xarrayp inp botp cap_cmim w=36u l=36u
xarrayn inn botn cap_cmim w=36u l=36u

* wire: top-plate route as in the array, bottom-plate strips and leads lumped
cwirep inp 0 18f
cwiren inn 0 18f
cplatep botp 0 140f
cplaten botn 0 140f

* top plates float, set only at dc to the start of the pass. input leakage at fast lifts them by about
* 1 mV on 100 mohm (10 mV on 1 gohm moved the offset by 0.26 mV), and the decision pass corrects its
* level by the differential shift that the fine pass saw.
bbiasp biasp 0 v = {vcm} + (v(centre) - v(half))/2
bbiasn biasn 0 v = {vcm} - (v(centre) - v(half))/2
rbiasp inp biasp 100meg
rbiasn inn biasn 100meg

* clock, first rising edge at tstart
vclk clks 0 pulse(0 {vdd} {tstart-50p} 100p 100p {period/2-100p} {period})
rclk clks clk 50

* time-step marks from 0.15 to 0.45 ns after each rising edge. without them the step grew to about 0.1 ns
* by the start of regeneration, and newton then failed down to the smallest step in about one run in thirty.
vmark mark 0 pulse(0 1 {tstart+150p} 100p 100p 100p {period})
rmark mark 0 1k

xdut inp inn clk outp outn vdd 0 comparator

* next stage: the clock generator's resolved-decision detection, the only part that outp and outn reach.
* its schematic is included for that subcircuit alone, since the whole clock generator would triple the run time.
.include ../spice/clockgen.spice
xload outp outn respb resnb vddl 0 clockgen_resolve

.option method=gear reltol=1e-4 noopiter
.save v(clk) v(outp) v(outn) v(inp) v(inn) i(vsup) i(vclk)
.control
let th = vsupply/2
let vin = vector(ncycles)
let dec = vector(ncycles)

* coarse pass over +-24 mV in 2 mV steps, then a fine pass over +-1.2 mV in 0.1 mV steps
set found = 0
set pass = 0
set retries = 1
set target = 0
set shift = 0
set halfspan = 24e-3
repeat 4
  let setting = $target
  alter vcentre = $&setting
  alter vhalf = $halfspan
  tran 50p 270n 0 1n
  set tranplot = $curplot
  let tlast = time[length(time)-1]
  if tlast lt 269e-9
    echo "search pass $pass stopped early"
    break
  end
  let vdiff = v(inp) - v(inn)
  let vout = v(outp)
  linearize vdiff vout
  let k = 0
  while k < ncycles
    let iedge = floor((tstart - 150e-12 + k*period)/tstep + 0.5)
    let ilate = floor((tstart + k*period + period/2 - 500e-12)/tstep + 0.5)
    let vin[k] = vdiff[iedge]
    let dec[k] = vout[ilate] gt th
    let k = k + 1
  end
  let istart = floor((tstart - period/2 + 2e-9)/tstep + 0.5)
  let error = vdiff[istart] - setting + $halfspan
  set shift = $&error

* transition band, first cycle after the operating point skipped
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
  let inside = firsthigh gt 1 and lastlow lt ncycles - 1
  let estimate = (vin[firsthigh] + vin[lastlow])/2
  let spacing = 1e3*(vin[ncycles-1] - vin[1])/(ncycles - 2)
  let bottom = vin[1]
  let top = vin[ncycles-1]
  set inside = $&inside
  set estimate = $&estimate
  set spacing = $&spacing
  set bottom = $&bottom
  set top = $&top
  set lowside = $&firsthigh
  setplot $tranplot

  if $inside > 0.5
    if $pass > 0
      set found = 1
      break
    end
    set target = $estimate
    set halfspan = 1.2e-3
    set pass = 1
  else
    if $pass eq 0 or $retries eq 0
      echo "offset outside the searched range in pass $pass"
      break
    end
    echo "offset beyond the fine window, searching again from its edge"
    set retries = 0
    set target = $top
    if $lowside eq 1
      set target = $bottom
    end
  end
end

if $found > 0.5
  let offset = $estimate
  let offset_mv = offset*1e3
  let step_mv = $spacing
  echo "offset_mv = $&offset_mv"
  echo "offset_step_mv = $&step_mv"

* energy per decision over the fine pass, clock input included
  let eclk = integ(-v(clk)*i(vclk))
  let esup = -vsupply*integ(i(vsup))
  let t0 = tstart + period - 1e-9
  let t1 = tstart + ncycles*period - 1e-9
  meas tran eclk0 find eclk at=$&t0
  meas tran eclk1 find eclk at=$&t1
  meas tran esup0 find esup at=$&t0
  meas tran esup1 find esup at=$&t1
  let energy_fj = 1e15*(eclk1 - eclk0 + esup1 - esup0)/(ncycles - 1)
  echo "energy_fj = $&energy_fj"

* decision pass: warm-up and +0.5 lsb cycles, then -0.5 lsb after the step
  let centre_dec = offset + lsb/2 - ($shift)
  let jump_dec = -lsb/2
  alter vcentre = $&centre_dec
  alter vhalf = 0
  alter vjump = $&jump_dec
  tran 50p 50n 0 1n
  let tlast = time[length(time)-1]
  if tlast lt 49e-9
    echo "decision pass stopped early"
    quit 1
  end
  let offset = $estimate
  let vdiff = v(inp) - v(inn)
  let tsp = tstart - 150e-12 + period
  let tsn = tsp + period
  meas tran vinp_dec find vdiff at=$&tsp
  meas tran vinn_dec find vdiff at=$&tsn
  let overdrive_p_mv = (vinp_dec - offset)*1e3
  let overdrive_n_mv = (vinn_dec - offset)*1e3
  echo "overdrive_p_mv = $&overdrive_p_mv"
  echo "overdrive_n_mv = $&overdrive_n_mv"
  let tp0 = tstart + period - 1e-9
  let tp1 = tp0 + period/2 + 1e-9
  let tn0 = tstart + 2*period - 1e-9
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

* kickback onto the top plates during the +0.5 lsb cycle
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
.endc
.end
