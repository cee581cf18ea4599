comparator input-referred noise
* ngspice has no periodic noise analysis, so this is an estimate from .noise: the input stage is
* linearised with its integration nodes held at 0.7*vdd, and its input-referred noise density is
* integrated up to 1/(2*tint), the noise bandwidth of an integration window tint taken from a transient.
.csparam vsupply={vdd}
.csparam lsb=1.953e-3
vsup vdd 0 {vdd}

* transient for the integration window, 0.5 lsb on the arrays
vbot bots 0 {vcm}
rbot bots bot 50
xarrayp inp bot cap_cmim w=36u l=36u
xarrayn inn bot cap_cmim w=36u l=36u
vp biasp 0 {vcm+0.49m}
vn biasn 0 {vcm-0.49m}
rbiasp inp biasp 100meg
rbiasn inn biasn 100meg
vclk clks 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clks clk 50
xdut inp inn clk outp outn vdd 0 comparator

* next stage, as in the comparator bench
.include ../spice/clockgen.spice
xload outp outn respb resnb vdd 0 clockgen_resolve

* linearised input stage
vinl inpl 0 {vcm} ac 1
vinnl innl 0 {vcm}
xlin inpl innl vdd dipl dinl vdd 0 comparator_input
vholdp dipl 0 {0.7*vdd}
vholdn dinl 0 {0.7*vdd}
hdiff diff 0 poly(2) vholdp vholdn 0 1 -1

.option method=gear reltol=1e-4 noopiter
.control
save v(clk) v(outp) v(outn) v(inp) v(inn) v(xdut.dip) v(xdut.din)
tran 5p 12n
let th = vsupply/2
let tl = 0.2*vsupply
meas tran tclk when v(clk)=th rise=1
let first = (v(outp) + v(outn) + abs(v(outp) - v(outn)))/2
meas tran tend when first=tl rise=1
let tint = tend - tclk
let fbw = 1/(2*tint)
let fstart = fbw*1e-4
let fstop = fbw*1.001
let tint_ns = tint*1e9
echo "tint_ns = $&tint_ns"

* integration gain at the window's end, which divides the latch's own noise
let vid = v(inp) - v(inn)
let vod = v(xdut.din) - v(xdut.dip)
meas tran vidend find vid at=$&tend
meas tran vodend find vod at=$&tend
let preamp_gain = vodend/vidend
echo "preamp_gain = $&preamp_gain"
save all
* a decade sweep ends on its last grid point, so the sweep starts four decades below the window's bandwidth
noise v(diff) vinl dec 20 $&fstart $&fstop
setplot noise1
let white = inoise_spectrum[length(inoise_spectrum)-1]*1e9
let ftop = frequency[length(frequency)-1]/1e9
echo "density_nv = $&white"
echo "bandwidth_ghz = $&ftop"
setplot noise2
let noise_mv = inoise_total*1e3
let noise_lsb = inoise_total/lsb
echo "noise figures below are an estimate from .noise of the linearised input stage"
echo "noise_mv = $&noise_mv"
echo "noise_lsb = $&noise_lsb"
.endc
.end
