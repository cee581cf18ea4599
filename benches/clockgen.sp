clock generator with comparator, one conversion
.csparam vsupply={vdd}
.csparam tfall=20e-9
.param tfall=20n lsb=1.953m
vsupc vddc 0 {vdd}
vsupg vddg 0 {vdd}
vsupl vddl 0 {vdd}

* sample clock, falls at tfall and rises again 750 ns later
vclks clksrc 0 pulse({vdd} 0 {tfall-50p} 100p 100p 750n 1u)
rclks clksrc clks 50

* top plates on the arrays, biased only at dc; the input flips sign at every ready, like a DAC
vamp amp 0 {4*lsb}
bbotp botps 0 v = {vcm} + v(amp)*(0.5 - v(q0)/{vdd})/2
bbotn botns 0 v = {vcm} - v(amp)*(0.5 - v(q0)/{vdd})/2
rbotp botps botp 50
rbotn botns botn 50
xarrayp inp botp cap_cmim w=36u l=36u
xarrayn inn botn cap_cmim w=36u l=36u
rbiasp inp botps 1g
rbiasn inn botns 1g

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

.option method=gear reltol=1e-4 noopiter
.save v(clks) v(compclk) v(ready) v(decision) v(outp) v(outn) v(eoc) i(vsupg)
.control
let th = vsupply/2
tran 100p 400n 0 500p
rusage all
wrdata cg.txt v(clks) v(compclk) v(outp) v(outn) v(ready) v(decision) v(eoc)

* first comparison and compclk count
meas tran tclks when v(clks)=th fall=1
meas tran tck1 when v(compclk)=th rise=1
let first_delay_ns = (tck1 - tclks)*1e9
echo "first_delay_ns = $&first_delay_ns"

* per-bit timing
let smin = 1
let smax = 0
let setup_min = 1
let wmin = 1
let errors = 0
let unresolved = 0
let k = 1
while k <= 10
  meas tran tck when v(compclk)=th rise=$&k
  meas tran trdy when v(ready)=th rise=$&k
  meas tran trdyf when v(ready)=th fall=$&k
  meas tran vp find v(outp) at=$&trdy
  meas tran vn find v(outn) at=$&trdy
  meas tran vd find v(decision) at=$&trdy
  if abs(vp - vn) < th
    let unresolved = unresolved + 1
  end
  if (vd gt th) ne (vp gt vn)
    let errors = errors + 1
  end
  if trdyf - trdy < wmin
    let wmin = trdyf - trdy
  end

* decision valid ahead of ready, only where the decision changed in this bit
  let tdec = -1
  meas tran tdec when v(decision)=th cross=last from=$&tck to=$&trdy
  if tdec > 0
    if trdy - tdec < setup_min
      let setup_min = trdy - tdec
    end
  end
  if k = 10
    let bits_ns = (trdy - tclks)*1e9
  end
  if k < 10
    let kn = k + 1
    meas tran tnext when v(compclk)=th rise=$&kn
    let settle = tnext - trdy
    if settle < smin
      let smin = settle
    end
    if settle > smax
      let smax = settle
    end
  end
  let k = k + 1
end
let settle_delay_min_ns = smin*1e9
let settle_delay_max_ns = smax*1e9
let decision_setup_ns = setup_min*1e9
let ready_width_ns = wmin*1e9
echo "settle_delay_min_ns = $&settle_delay_min_ns"
echo "settle_delay_max_ns = $&settle_delay_max_ns"
echo "decision_setup_ns = $&decision_setup_ns"
echo "ready_width_ns = $&ready_width_ns"
echo "bits_ns = $&bits_ns"
echo "decision_errors = $&errors"
echo "unresolved_ready = $&unresolved"

* no comparison after eoc
let ck = v(compclk) gt th
let n = length(ck)
let steps = ck[1,n-1] - ck[0,n-2]
let edges = mean(steps gt 0)*(n - 1)
echo "comparisons = $&edges"

* clock generator energy over the conversion
let egen = -vsupply*integ(i(vsupg))
let t0 = tclks - 1e-9
let t1 = trdy + 40e-9
meas tran eg0 find egen at=$&t0
meas tran eg1 find egen at=$&t1
let energy_pj_per_bit = (eg1 - eg0)*1e12/10
echo "energy_pj_per_bit = $&energy_pj_per_bit"
.endc
.end
