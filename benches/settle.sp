msb settling of the tri-level dac, both sides, with sampler, comparator and clock generator
.include $ROOT/spice/dac_drive.spice
* arrays first, as in adc_core, so their mismatch draws are those of the converter
xarrayp top_p c7_p c6_p c5_p c4_p c3_p c2_p c1_p c0_p cl_p 0 dac_unit_array
xarrayn top_n c7_n c6_n c5_n c4_n c3_n c2_n c1_n c0_n vcm 0 dac_unit_array

.csparam vsupply={vdd}
.csparam lsb={2*vref/1024}

* supplies
vsupply vdd 0 {vdd}
vrefsource vref_source 0 {vref}
rref vref_source vref_line 20
lref vref_line vref 1n
vcmsource vcm_source 0 {vcm}
rcm vcm_source vcm_line 20
lcm vcm_line vcm 1n
vrefgndsource refgnd_source 0 0
rrefgnd refgnd_source refgnd_line 20
lrefgnd refgnd_line refgnd 1n

* the operating point fails at slow without a start on the reference nets
.nodeset v(vref_line)={vref} v(vref)={vref} v(vcm_line)={vcm} v(vcm)={vcm}

* local decoupling, about 15 pF each as in adc_core
xdecapref1 vref refgnd cap_cmim w=50u l=50u
xdecapref2 vref refgnd cap_cmim w=50u l=50u
xdecapref3 vref refgnd cap_cmim w=50u l=50u
xdecapref4 vref refgnd cap_cmim w=50u l=50u
xdecapcm1 vcm refgnd cap_cmim w=50u l=50u
xdecapcm2 vcm refgnd cap_cmim w=50u l=50u
xdecapcm3 vcm refgnd cap_cmim w=50u l=50u
xdecapcm4 vcm refgnd cap_cmim w=50u l=50u

* input, +100.5 lsb in the first conversion and -100.5 lsb in the second
.param vstep={100.5*vref/1024}
vinpsource vinp_source 0 pwl(0 {vcm+vstep} 999n {vcm+vstep} 1000n {vcm-vstep})
vinnsource vinn_source 0 pwl(0 {vcm-vstep} 999n {vcm-vstep} 1000n {vcm+vstep})
rinp vinp_source vinp 50
rinn vinn_source vinn 50

* sample clock, track while high
vclks clks_source 0 pulse({vdd} 0 250n 100p 100p 749.9n 1u)
rclks clks_source clks 50
xclockbuf clks_int clks vdd 0 sg13g2_buf_4
xclockinv clksb_int clks_int vdd 0 sg13g2_inv_4

* samplers
xsamplep vinp top_p top_n clks_int clksb_int vdd 0 sampler
xsamplen vinn top_n top_p clks_int clksb_int vdd 0 sampler
xtrackp c3source_p vinp vcm clks_int vdd 0 track_select
xtrackn c3source_n vinn vcm clks_int vdd 0 track_select

* comparison loop
xcomparator top_p top_n compclk outp outn vdd 0 comparator
xclockgen clks_int 0 outp outn compclk ready decision vdd 0 clockgen

* msb control, set once by the first ready and cleared while clks is high
xflopfirst first first_n ready vdd clksb_int vdd 0 sg13g2_dfrbp_1
xflopdir dir7 dir7_n first decision clksb_int vdd 0 sg13g2_dfrbp_1
xflopcm set7 cm7 first vdd clksb_int vdd 0 sg13g2_dfrbp_1

* drivers as in adc_core, steered by the flops. Every other bit and the N side CL stay on vcm
xdrive c7_p c6_p c5_p c4_p c3_p c2_p c1_p c0_p cl_p c7_n c6_n c5_n c4_n c3_n c2_n c1_n c0_n vdd cm7 vdd vdd vdd vdd vdd vdd vdd 0 dir7 0 0 0 0 0 0 0 vref vcm c3source_p c3source_n refgnd vdd 0 dac_drive

* the direct newton step of the operating point fails on the closed loop at slow, and stacked
* driver nodes that float while both their devices are off stop the transient without a shunt.
* the step is held to 0.1 ns, since larger gear steps still stopped one run at the reference line
.option method=gear reltol=1e-4 noopiter rshunt=1e12
.save v(top_p) v(top_n) v(ready) v(compclk) v(cm7)
.tran 1n 1500n 0 0.1n

.control
run
let start = 0.1*vsupply
let half = 0.5*vsupply
let vdiff = v(top_p) - v(top_n)

* for the datasheet's settling figure
set wr_singlescale
set wr_vecnames
wrdata settle.txt vdiff v(compclk) v(cm7)

* sampled as compclk starts to rise, since the comparator kickback during the edge is not dac settling
* first conversion, differential step down
meas tran ready_down when v(ready)=$&half rise=1 td=250n
meas tran switch_down when v(cm7)=$&half fall=1 td=250n
meas tran edge_down when v(compclk)=$&start rise=1 td=$&switch_down
let late_down = edge_down + 200n
meas tran early_level_down find vdiff at=$&edge_down
meas tran late_level_down find vdiff at=$&late_down

* second conversion, differential step up
meas tran ready_up when v(ready)=$&half rise=1 td=1250n
meas tran switch_up when v(cm7)=$&half fall=1 td=1250n
meas tran edge_up when v(compclk)=$&start rise=1 td=$&switch_up
let late_up = edge_up + 200n
meas tran early_level_up find vdiff at=$&edge_up
meas tran late_level_up find vdiff at=$&late_up

let msb_error_down_lsb = abs(early_level_down - late_level_down)/lsb
let msb_error_up_lsb = abs(early_level_up - late_level_up)/lsb
let msb_error_lsb = msb_error_down_lsb
if msb_error_up_lsb > msb_error_lsb
  let msb_error_lsb = msb_error_up_lsb
end

* last time outside half an lsb of the final value, before the edge
let outside_down = (abs(vdiff - late_level_down) gt 0.5*lsb) * (time gt switch_down) * (time lt edge_down)
let outside_up = (abs(vdiff - late_level_up) gt 0.5*lsb) * (time gt switch_up) * (time lt edge_up)
let settle_down_ns = (vecmax(outside_down*time) - switch_down)*1e9
let settle_up_ns = (vecmax(outside_up*time) - switch_up)*1e9

let settle_delay_ns = (edge_down - ready_down)*1e9
if edge_up - ready_up < edge_down - ready_down
  let settle_delay_ns = (edge_up - ready_up)*1e9
end
let logic_delay_ns = (switch_down - ready_down)*1e9
if switch_up - ready_up > switch_down - ready_down
  let logic_delay_ns = (switch_up - ready_up)*1e9
end
echo "msb_error_lsb = $&msb_error_lsb"
echo "msb_error_up_lsb = $&msb_error_up_lsb"
echo "msb_error_down_lsb = $&msb_error_down_lsb"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_delay_ns = $&settle_delay_ns"
echo "logic_delay_ns = $&logic_delay_ns"
.endc
.end
