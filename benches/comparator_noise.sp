comparator input-referred noise
* ngspice has no periodic noise analysis, so this is an estimate from .noise: the input stage is
* linearised with its integration nodes held at 0.7*vdd, and its input-referred noise density is
* integrated up to 1/(2*tint), the noise bandwidth of an integration window tint taken from a transient.
.csparam vsupply={vdd}
.csparam lsb=1.953e-3
vsup vdd 0 {vdd}

* transient for the integration window
vp inp 0 {vcm+0.49m}
vn inn 0 {vcm-0.49m}
vclk clks 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clks clk 50
xdut inp inn clk outp outn vdd 0 comparator
xlp lp outp vdd 0 sg13g2_inv_1
xln ln outn vdd 0 sg13g2_inv_1

* linearised input stage
vinl inpl 0 {vcm} ac 1
vinnl innl 0 {vcm}
xlin inpl innl vdd dipl dinl vdd 0 comparator_input
vholdp dipl 0 {0.7*vdd}
vholdn dinl 0 {0.7*vdd}
hdiff diff 0 poly(2) vholdp vholdn 0 1 -1

.option method=gear reltol=1e-4
.control
save v(clk) v(outp) v(outn)
tran 5p 12n
let th = vsupply/2
let tl = 0.2*vsupply
meas tran tclk when v(clk)=th rise=1
let first = (v(outp) + v(outn) + abs(v(outp) - v(outn)))/2
meas tran tend when first=tl rise=1
let tint = tend - tclk
let fbw = 1/(2*tint)
let tint_ns = tint*1e9
echo "tint_ns = $&tint_ns"
save all
noise v(diff) vinl dec 20 100k $&fbw
setplot noise1
let white = inoise_spectrum[length(inoise_spectrum)-1]*1e9
echo "density_nv = $&white"
setplot noise2
let noise_mv = inoise_total*1e3
let noise_lsb = inoise_total/lsb
echo "noise_mv = $&noise_mv"
echo "noise_lsb = $&noise_lsb"
.endc
.end
