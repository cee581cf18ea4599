.subckt adc_core vinp vinn vref vcm refgnd clks reset eoc cm8 cm7 cm6 cm5 cm4 cm3 cm2 cm1 cm0 dir8 dir7 dir6 dir5 dir4 dir3 dir2 dir1 dir0 ready decision vdd vss

* the arrays come first, since mismatch is drawn in netlist order and their draws must not move
* with changes elsewhere. The N side CL stays on vcm for the whole conversion
xarrayp top_p c7_p c6_p c5_p c4_p c3_p c2_p c1_p c0_p cl_p vss dac_unit_array
xarrayn top_n c7_n c6_n c5_n c4_n c3_n c2_n c1_n c0_n vcm vss dac_unit_array

* bottom-plate drivers, steered by the logic's cm and dir directly
xdrive c7_p c6_p c5_p c4_p c3_p c2_p c1_p c0_p cl_p c7_n c6_n c5_n c4_n c3_n c2_n c1_n c0_n cm8 cm7 cm6 cm5 cm4 cm3 cm2 cm1 cm0 dir8 dir7 dir6 dir5 dir4 dir3 dir2 dir1 dir0 vref vcm c3source_p c3source_n refgnd vdd vss dac_drive

* clock input
xclockbuf clks_int clks vdd vss sg13g2_buf_4

* the samplers hold while reset is high, so their boost capacitors charge before the first track
* after power-up; otherwise the first track after reset runs with the switch gate near vdd - vth
xresetinv resetb reset vdd vss sg13g2_inv_1
xsamplenand clksb_int clks_int resetb vdd vss sg13g2_nand2_2
xsampleinv clks_sample clksb_int vdd vss sg13g2_inv_4

* samplers
xsamplep vinp top_p top_n clks_sample clksb_int vdd vss sampler
xsamplen vinn top_n top_p clks_sample clksb_int vdd vss sampler

* C3 and C1 bottom plates track the inputs, so the held signal is scaled as the DAC steps are
xtrackp c3source_p vinp vcm clks_int vdd vss track_select
xtrackn c3source_n vinn vcm clks_int vdd vss track_select

* top-plate route from the array's TopMetal2 spine down to the samplers and the comparator,
* about 30 um with its via stack at about 0.1 fF/um
cwiretopp top_p vss 3f
cwiretopn top_n vss 3f

* comparison loop
xcomparator top_p top_n compclk outp outn vdd vss comparator
xclockgen clks_int eoc outp outn compclk ready decision vdd vss clockgen

* reference decoupling to the reference ground, about 15 pF each, in devices within the kit's
* largest MIM area of 5625 um2
xdecapref1 vref refgnd cap_cmim w=50u l=50u
xdecapref2 vref refgnd cap_cmim w=50u l=50u
xdecapref3 vref refgnd cap_cmim w=50u l=50u
xdecapref4 vref refgnd cap_cmim w=50u l=50u
xdecapcm1 vcm refgnd cap_cmim w=50u l=50u
xdecapcm2 vcm refgnd cap_cmim w=50u l=50u
xdecapcm3 vcm refgnd cap_cmim w=50u l=50u
xdecapcm4 vcm refgnd cap_cmim w=50u l=50u
.ends adc_core
