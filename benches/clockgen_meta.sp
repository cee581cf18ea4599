clock generator with comparator, metastable inputs
.csparam vsupply={vdd}
.csparam lsb=1.953e-3
.param tfall=20n lsb=1.953m
vsupc vddc 0 {vdd}
vsupg vddg 0 {vdd}
vsupl vddl 0 {vdd}

* sample clock, falls at tfall and rises again 750 ns later
vclks clksrc 0 pulse({vdd} 0 {tfall-50p} 100p 100p 750n 1u)
rclks clksrc clks 50

* top plates on the arrays, biased only at dc; the input flips sign at every ready, like a DAC
vamp amp 0 {0.002*lsb}
bbotp botps 0 v = {vcm} + v(amp)*(0.5 - v(q0)/{vdd})/2
bbotn botns 0 v = {vcm} - v(amp)*(0.5 - v(q0)/{vdd})/2
rbotp botps botp 50
rbotn botns botn 50
xarrayp inp botp cap_cmim w=36u l=36u
xarrayn inn botn cap_cmim w=36u l=36u
rbiasp inp botps 100meg
rbiasn inn botns 100meg

xcomp inp inn compclk outp outn vddc 0 comparator
xdut clks eoc outp outn compclk ready decision vddg 0 clockgen

* logic interface
xreadybuf readyl ready vddl 0 sg13g2_buf_1
xdecisionbuf decisionl decision vddl 0 sg13g2_buf_1

* end-of-conversion stand-in: ripple count of ready edges, eoc at ten, cleared in track
xclksb clksb clks vddl 0 sg13g2_inv_1
xcount0 q0 q0n ready q0n clksb vddl 0 sg13g2_dfrbp_1
xcount1 q1 q1n q0n q1n clksb vddl 0 sg13g2_dfrbp_1
xcount2 q2 q2n q1n q2n clksb vddl 0 sg13g2_dfrbp_1
xcount3 q3 q3n q2n q3n clksb vddl 0 sg13g2_dfrbp_1
xeoc eoc q3 q1 vddl 0 sg13g2_and2_1

* without a shunt the transient stopped at ff, 1.32 V, 85 C (time step too small at clks).
* 1 Tohm on every node, as in the converter decks, lets it finish
.option method=gear reltol=1e-4 noopiter rshunt=1e12
.save v(clks) v(compclk) v(ready) v(decision) v(outp) v(outn) v(inp) v(inn)
.control
let th = vsupply/2

* inputs of +-0.001 lsb and then exactly zero, one conversion each up to the next track phase
set unresolved = 0
set errors = 0
set checked = 0
set setup_min = 1
set hold_min = 1
set split_min = 10
set case = tiny
repeat 2
  tran 100p 800n 0 500p

* edge counts, with no measure that can fail
  let n = length(time)
  let ck = v(compclk) gt th
  let rd = v(ready) gt th
  let ncomp = mean((ck[1,n-1] - ck[0,n-2]) gt 0)*(n - 1)
  let nready = mean((rd[1,n-1] - rd[0,n-2]) gt 0)*(n - 1)
  echo "comparisons_$case = $&ncomp"

* a count of none stays unprinted, so that the upper row on it cannot pass
  if nready > 0
    echo "ready_edges_$case = $&nready"
  end

* both outputs together: the highest level that the lower of the two reaches
  let lower = (v(outp) + v(outn) - abs(v(outp) - v(outn)))/2
  let common_peak_v = vecmax(lower)
  echo "common_peak_v_$case = $&common_peak_v"

  meas tran tclks when v(clks)=th fall=1
  meas tran tclksr when v(clks)=th rise=1
  let vdiff = v(inp) - v(inn)
  let inmax = 0
  let slowest = 0
  let k = 1
  while k <= nready
    meas tran tck when v(compclk)=th rise=$&k
    meas tran trdy when v(ready)=th rise=$&k
    meas tran vin find vdiff at=$&tck
    meas tran vp find v(outp) at=$&trdy
    meas tran vn find v(outn) at=$&trdy
    meas tran vd find v(decision) at=$&trdy
    let checked = $checked + 1
    set checked = $&checked
    if abs(vin) > inmax
      let inmax = abs(vin)
    end
    if trdy - tck > slowest
      let slowest = trdy - tck
    end
    let split = abs(vp - vn)
    if split < $split_min
      set split_min = $&split
    end
    if split < th
      let unresolved = $unresolved + 1
      set unresolved = $&unresolved
    end
    if (vd gt th) ne (vp gt vn)
      let errors = $errors + 1
      set errors = $&errors
    end

* decision valid ahead of ready, from compclk rise where it did not change in this bit
    meas tran dmax max v(decision) from=$&tck to=$&trdy
    meas tran dmin min v(decision) from=$&tck to=$&trdy
    let tvalid = tck
    if dmax > th and dmin < th
      meas tran tvalid when v(decision)=th cross=last from=$&tck to=$&trdy
    end
    let setup = trdy - tvalid
    if setup < $setup_min
      set setup_min = $&setup
    end

* decision held after ready, up to its next change or else to the next compclk rise
    if k < ncomp
      let kn = k + 1
      meas tran tend when v(compclk)=th rise=$&kn
    else
      let tend = tclksr
    end
    meas tran hmax max v(decision) from=$&trdy to=$&tend
    meas tran hmin min v(decision) from=$&trdy to=$&tend
    if hmax > th and hmin < th
      meas tran tend when v(decision)=th cross=1 from=$&trdy to=$&tend
    end
    let hold = tend - trdy
    if hold < $hold_min
      set hold_min = $&hold
    end
    let k = k + 1
  end
  let input_max_uv = inmax*1e6
  let slowest_ns = slowest*1e9
  echo "input_max_uv_$case = $&input_max_uv"
  echo "slowest_bit_ns_$case = $&slowest_ns"

* an input of exactly 0 v can hold a noiseless comparator balanced until clks rises, with no ready
  if nready > 0
    let bits_ns = (trdy - tclks)*1e9
    echo "bits_ns_$case = $&bits_ns"
  end
  set case = zero
  alter vamp = 0
end

* with no ready edge nothing was judged, so these figures stay unprinted and their rows fail
if $checked > 0
  let decision_setup_ns = $setup_min*1e9
  let decision_hold_ns = $hold_min*1e9
  echo "unresolved_ready = $unresolved"
  echo "output_split_min_v = $split_min"
  echo "decision_errors = $errors"
  echo "decision_setup_ns = $&decision_setup_ns"
  echo "decision_hold_ns = $&decision_hold_ns"
end
.endc
.end
