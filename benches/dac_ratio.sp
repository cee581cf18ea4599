dac bit weights, both arrays with their drivers, the switches on the plates and the comparator in reset as their load
.include $ROOT/spice/dac_drive.spice
.csparam phase=30e-9
.csparam first=300e-9
.csparam tstep=1e-9

* supplies and references
vsupply vdd 0 {vdd}
vrefsource ref_source 0 {vref}
rref ref_source ref_feed 20
lref ref_feed vref 1n
vcmsource cm_source 0 {vcm}
rcm cm_source cm_feed 20
lcm cm_feed vcm 1n
vrefgndsource refgnd_source 0 0
rrefgnd refgnd_source refgnd_feed 20
lrefgnd refgnd_feed refgnd 1n

* both inputs at vcm, held from 250 ns
vinputp input_p 0 {vcm}
vinputn input_n 0 {vcm}
rinputp input_p vinp 50
rinputn input_n vinn 50

* sampling switch gate, in place of the bootstrap and the sample clock path: vcm + 0.9 vdd in
* track, as the boost gives at tt, and down in 0.14 ns from 250.19 ns like the sampler's own gate
vsamplegate sample_gate 0 pwl(0 {vcm+0.9*vdd} 250.19n {vcm+0.9*vdd} 250.33n 0)

* one pair at a time, C7 first and CL last, 90 ns each: vcm, then dir low (P side to vref,
* N side to ground), then dir high (P side to ground, N side to vref), then vcm again
vcm7 cm7 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 360n 0 360.1n {vdd})
vcm6 cm6 0 pwl(0 {vdd} 390n {vdd} 390.1n 0 450n 0 450.1n {vdd})
vcm5 cm5 0 pwl(0 {vdd} 480n {vdd} 480.1n 0 540n 0 540.1n {vdd})
vcm4 cm4 0 pwl(0 {vdd} 570n {vdd} 570.1n 0 630n 0 630.1n {vdd})
vcm3 cm3 0 pwl(0 {vdd} 660n {vdd} 660.1n 0 720n 0 720.1n {vdd})
vcm2 cm2 0 pwl(0 {vdd} 750n {vdd} 750.1n 0 810n 0 810.1n {vdd})
vcm1 cm1 0 pwl(0 {vdd} 840n {vdd} 840.1n 0 900n 0 900.1n {vdd})
vcm0 cm0 0 pwl(0 {vdd} 930n {vdd} 930.1n 0 990n 0 990.1n {vdd})
vcm8 cm8 0 pwl(0 {vdd} 1020n {vdd} 1020.1n 0 1080n 0 1080.1n {vdd})
vdir7 dir7 0 pwl(0 0 330n 0 330.1n {vdd})
vdir6 dir6 0 pwl(0 0 420n 0 420.1n {vdd})
vdir5 dir5 0 pwl(0 0 510n 0 510.1n {vdd})
vdir4 dir4 0 pwl(0 0 600n 0 600.1n {vdd})
vdir3 dir3 0 pwl(0 0 690n 0 690.1n {vdd})
vdir2 dir2 0 pwl(0 0 780n 0 780.1n {vdd})
vdir1 dir1 0 pwl(0 0 870n 0 870.1n {vdd})
vdir0 dir0 0 pwl(0 0 960n 0 960.1n {vdd})
vdir8 dir8 0 pwl(0 0 1050n 0 1050.1n {vdd})

* adc_core's parts that a step moves, in its order, so the arrays come first and draw the
* mismatch of every other deck. The clock generator would only hold the comparator in reset,
* so the comparator's clock is tied low in its place, and reset is low
xarrayp top_p c7_p c6_p c5_p c4_p c3_p c2_p c1_p c0_p cl_p 0 dac_unit_array
xarrayn top_n c7_n c6_n c5_n c4_n c3_n c2_n c1_n c0_n vcm 0 dac_unit_array
xdrive c7_p c6_p c5_p c4_p c3_p c2_p c1_p c0_p cl_p c7_n c6_n c5_n c4_n c3_n c2_n c1_n c0_n
+ cm8 cm7 cm6 cm5 cm4 cm3 cm2 cm1 cm0 dir8 dir7 dir6 dir5 dir4 dir3 dir2 dir1 dir0
+ vref vcm c3source_p c3source_n refgnd vdd 0 dac_drive

* samplers in hold
* each keeps what touches its top plate: xmain, xcross from the other side and the top wire.
* the bootstrap only sets the gate, which a source drives in its place
xmainp top_p sample_gate vinp 0 sg13_lv_nmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u
xcrossp top_n sample_gate cap_cmim w=1.64u l=1.64u
ctopwirep top_p 0 2f
xmainn top_n sample_gate vinn 0 sg13_lv_nmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u
xcrossn top_p sample_gate cap_cmim w=1.64u l=1.64u
ctopwiren top_n 0 2f

* track_select in conversion
* its four gates at their conversion levels throughout: input gates off, vcm gates on. With the
* input at vcm, C3's and C1's bottom plates see vcm in track either way
xinnp c3source_p 0 vinp 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinpp c3source_p vdd vinp vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xcmnp c3source_p vdd vcm 0 sg13_lv_nmos w=20u l=0.13u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u
xcmpp c3source_p 0 vcm vdd sg13_lv_pmos w=10u l=0.13u ng=3 ad=2.4p as=2.4p pd=14.7733333u ps=14.7733333u
cwireoutp c3source_p 0 5f
xinnn c3source_n 0 vinn 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinpn c3source_n vdd vinn vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xcmnn c3source_n vdd vcm 0 sg13_lv_nmos w=20u l=0.13u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u
xcmpn c3source_n 0 vcm vdd sg13_lv_pmos w=10u l=0.13u ng=3 ad=2.4p as=2.4p pd=14.7733333u ps=14.7733333u
cwireoutn c3source_n 0 5f

cwiretopp top_p 0 3f
cwiretopn top_n 0 3f

xcomparator top_p top_n 0 outp outn vdd 0 comparator

* reference decoupling
xdecapref1 vref refgnd cap_cmim w=50u l=50u
xdecapref2 vref refgnd cap_cmim w=50u l=50u
xdecapref3 vref refgnd cap_cmim w=50u l=50u
xdecapref4 vref refgnd cap_cmim w=50u l=50u
xdecapcm1 vcm refgnd cap_cmim w=50u l=50u
xdecapcm2 vcm refgnd cap_cmim w=50u l=50u
xdecapcm3 vcm refgnd cap_cmim w=50u l=50u
xdecapcm4 vcm refgnd cap_cmim w=50u l=50u

* the direct newton step of the operating point fails on the closed loop at slow, and stacked
* driver nodes that float while both their devices are off stop the transient without a shunt
.option method=gear reltol=1e-4 noopiter rshunt=1e12
.save v(top_p) v(top_n)
* the plates are read on a 1 ns grid, but between moves they are flat, so the internal step
* may grow to 10 ns
.tran 1n 1110n 0 10n

.control
run
linearize v(top_p) v(top_n)
let top_p = v(top_p)
let top_n = v(top_n)

* each top plate's move from 1 ns before its pair leaves vcm to 1 ns before each later
* change, printed as differences since echo keeps six digits
let number = 0
foreach element c7 c6 c5 c4 c3 c2 c1 c0 cl
  let start = first + 3*number*phase
  let before = floor((start - 1e-9)/tstep + 0.5)
  let up = floor((start + phase - 1e-9)/tstep + 0.5)
  let down = floor((start + 2*phase - 1e-9)/tstep + 0.5)
  let back = floor((start + 3*phase - 1e-9)/tstep + 0.5)
  let steps = vector(6)
  let steps[0] = top_p[up] - top_p[before]
  let steps[1] = top_n[up] - top_n[before]
  let steps[2] = top_p[down] - top_p[before]
  let steps[3] = top_n[down] - top_n[before]
  let steps[4] = top_p[back] - top_p[before]
  let steps[5] = top_n[back] - top_n[before]
  echo "step $element $&steps"

* what is left of the first move 14 ns after it, against its value at the end of the phase.
* the settle delay less the 1.5 ns budget from ready to the drivers is at least 14.9 ns at
* every corner, so this is the residue that the next comparison sees, or more
  let early = floor((start + 14e-9)/tstep + 0.5)
  let residue = vector(2)
  let residue[0] = top_p[early] - top_p[up]
  let residue[1] = top_n[early] - top_n[up]
  echo "residue $element $&residue"
  let number = number + 1
end
.endc
.end
