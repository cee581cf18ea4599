* C3 and C1 track the input on their bottom plates as well as on the top plate, and go to vcm once the
* sampling switch has opened. the held signal is then scaled by 1 - a*10/256 as Cp scales the DAC steps
* by a, which keeps the full scale 2 LSB over vref for every a down to 0.966.

.subckt track_select out vin vcm clks vdd vss

* odd finger count of at most 8 um each, areas and perimeters by the kit convention
.func fingers(w) {2*ceil(w/8u-1e-3)-1}
.func area(w) {w/fingers(w)*(0.34u+(fingers(w)-1)/2*0.38u)}
.func perim(w) {2*(w/fingers(w)*((fingers(w)-1)/2+1)+0.34u+(fingers(w)-1)/2*0.38u)}

* input gate, on in track. It opens after the sampling switch, so its charge lands on a bottom
* plate whose top is already floating and is then overwritten by vcm: no error in the sample.
* with no bootstrap both devices are weak at mid-range: this gate alone gives 183 ohm at 0 V,
* 11.1 kohm at 0.5 V and 374 ohm at 1.0 V at slow. With the C3 driver's vcm gate in series the
* path is 39.5 kohm at 0.55 V at slow and 2.7 kohm at tt (track_select bench). On C3 with its
* drawn lead, about 150 fF, that is 5.9 ns at slow: settled in the 250 ns track, but a lag of about
* -63 dBc at 490 kHz against the -66 dBc budget. C1's path is 108 kohm on about 50 fF
.param w_inn=4u
* the pmos carries the top of the range, where the nmos has no overdrive
.param w_inp=8u
* vcm gate, on in conversion, in series with the C3 and C1 drivers' own vcm gates, which are on until
* the fifth and seventh decisions. 1.98 kohm at slow (source at vcm): with the drivers' gates and
* the drawn leads C3 reaches vcm within 1 mV 10.9 ns after clks falls at slow and C1 16.4 ns
* (track_select bench), so the first comparison waits 13.4 ns
.param w_cmn=20u
.param w_cmp=10u

* delayed track: two long inverters put the input gate's opening after the sampling switch's
* (the sampler gate falls within about 0.2 ns of clks) and the vcm gate's closing after that
xd1n trk1b clks vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd1p trk1b clks vdd vdd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* fanout about 4 into the input gate's nmos and the next stage
xd2n trk trk1b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xd2p trk trk1b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* complement for the input gate's pmos
xtrkb trkb trk vdd vss sg13g2_inv_2

* vcm gate only while clks and the delayed track are both low: break before make at both edges
xcmgate cmb clks trk vdd vss sg13g2_or2_2
xcm cmt cmb vdd vss sg13g2_inv_4

* input gate
xinn out trk vin vss sg13_lv_nmos w={w_inn} l=0.13u ng={fingers(w_inn)} ad={area(w_inn)} as={area(w_inn)} pd={perim(w_inn)} ps={perim(w_inn)}
xinp out trkb vin vdd sg13_lv_pmos w={w_inp} l=0.13u ng={fingers(w_inp)} ad={area(w_inp)} as={area(w_inp)} pd={perim(w_inp)} ps={perim(w_inp)}

* vcm gate
xcmn out cmt vcm vss sg13_lv_nmos w={w_cmn} l=0.13u ng={fingers(w_cmn)} ad={area(w_cmn)} as={area(w_cmn)} pd={perim(w_cmn)} ps={perim(w_cmn)}
xcmp out cmb vcm vdd sg13_lv_pmos w={w_cmp} l=0.13u ng={fingers(w_cmp)} ad={area(w_cmp)} as={area(w_cmp)} pd={perim(w_cmp)} ps={perim(w_cmp)}

* wire: out runs to the C3 and C1 drivers beside the array, vin from the input pin beside the sampler
cwireout out vss 5f
cwirevin vin vss 3f
cwiretrk trk vss 1f
cwiretrkb trkb vss 1f
cwirecmb cmb vss 1f
cwirecmt cmt vss 1f
.ends track_select
