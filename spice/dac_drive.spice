.subckt dac_drive c7_p c6_p c5_p c4_p c3_p c2_p c1_p c0_p cl_p c7_n c6_n c5_n c4_n c3_n c2_n c1_n c0_n cm8 cm7 cm6 cm5 cm4 cm3 cm2 cm1 cm0 dir8 dir7 dir6 dir5 dir4 dir3 dir2 dir1 dir0 vref vcm c3source_p c3source_n refgnd vdd vss

* steering shared by both sides. cm high holds a pair on vcm. With cm low, dir low takes the P side
* to vref and the N side to ground, dir high the reverse. The nors take cmt, so when cm falls the
* vcm gates open before either output device turns on. cmt is on pin B, next to the nor output,
* since it arrives last

* C7, 128 units. fanouts: cmb 4.4 into both sides' vcm pmos and cmt, cmt 7 into 205 um of vcm nmos
* (about 0.1 ns over fanout 4 at slow), nor 3.4, pgate 2.1
xcmb7 cmb7 cm7 vdd vss sg13g2_inv_16
xcmt7 cmt7 cmb7 vdd vss sg13g2_inv_16
xdirb7 dirb7 dir7 vdd vss sg13g2_inv_1
xngaten7 ngate_n7 dir7 cmt7 vdd vss sg13g2_nor2_2
xngatep7 ngate_p7 dirb7 cmt7 vdd vss sg13g2_nor2_2
xpgatep7 pgate_p7 ngate_n7 vdd vss sg13g2_inv_4
xpgaten7 pgate_n7 ngate_p7 vdd vss sg13g2_inv_4

* C6, 64 units. fanouts: cmb 5.4, cmt 3.6, nor 3.4, pgate 2.1
xcmb6 cmb6 cm6 vdd vss sg13g2_inv_8
xcmt6 cmt6 cmb6 vdd vss sg13g2_inv_16
xdirb6 dirb6 dir6 vdd vss sg13g2_inv_1
xngaten6 ngate_n6 dir6 cmt6 vdd vss sg13g2_nor2_1
xngatep6 ngate_p6 dirb6 cmt6 vdd vss sg13g2_nor2_1
xpgatep6 pgate_p6 ngate_n6 vdd vss sg13g2_inv_2
xpgaten6 pgate_n6 ngate_p6 vdd vss sg13g2_inv_2

* C5, 32 units. fanouts: cmb 5.4, cmt 3.7, nor 1.7, pgate 2.1
xcmb5 cmb5 cm5 vdd vss sg13g2_inv_4
xcmt5 cmt5 cmb5 vdd vss sg13g2_inv_8
xdirb5 dirb5 dir5 vdd vss sg13g2_inv_1
xngaten5 ngate_n5 dir5 cmt5 vdd vss sg13g2_nor2_1
xngatep5 ngate_p5 dirb5 cmt5 vdd vss sg13g2_nor2_1
xpgatep5 pgate_p5 ngate_n5 vdd vss sg13g2_inv_1
xpgaten5 pgate_n5 ngate_p5 vdd vss sg13g2_inv_1

* C4, 16 units. fanouts: cmb 5.4, cmt 3.9, nor 1.3, pgate 1
xcmb4 cmb4 cm4 vdd vss sg13g2_inv_2
xcmt4 cmt4 cmb4 vdd vss sg13g2_inv_4
xdirb4 dirb4 dir4 vdd vss sg13g2_inv_1
xngaten4 ngate_n4 dir4 cmt4 vdd vss sg13g2_nor2_1
xngatep4 ngate_p4 dirb4 cmt4 vdd vss sg13g2_nor2_1
xpgatep4 pgate_p4 ngate_n4 vdd vss sg13g2_inv_1
xpgaten4 pgate_n4 ngate_p4 vdd vss sg13g2_inv_1

* C3, 8 units. fanouts: cmb 5.4, cmt 4.4, nor 1.2, pgate 0.5
xcmb3 cmb3 cm3 vdd vss sg13g2_inv_1
xcmt3 cmt3 cmb3 vdd vss sg13g2_inv_2
xdirb3 dirb3 dir3 vdd vss sg13g2_inv_1
xngaten3 ngate_n3 dir3 cmt3 vdd vss sg13g2_nor2_1
xngatep3 ngate_p3 dirb3 cmt3 vdd vss sg13g2_nor2_1
xpgatep3 pgate_p3 ngate_n3 vdd vss sg13g2_inv_1
xpgaten3 pgate_n3 ngate_p3 vdd vss sg13g2_inv_1

* C2, 4 units. fanouts: cmb 3.7, cmt 2.7, smallest nor and pgate
xcmb2 cmb2 cm2 vdd vss sg13g2_inv_1
xcmt2 cmt2 cmb2 vdd vss sg13g2_inv_2
xdirb2 dirb2 dir2 vdd vss sg13g2_inv_1
xngaten2 ngate_n2 dir2 cmt2 vdd vss sg13g2_nor2_1
xngatep2 ngate_p2 dirb2 cmt2 vdd vss sg13g2_nor2_1
xpgatep2 pgate_p2 ngate_n2 vdd vss sg13g2_inv_1
xpgaten2 pgate_n2 ngate_p2 vdd vss sg13g2_inv_1

* C1, 2 units. fanouts: cmb 1.9, cmt 3.7, smallest cells elsewhere
xcmb1 cmb1 cm1 vdd vss sg13g2_inv_1
xcmt1 cmt1 cmb1 vdd vss sg13g2_inv_1
xdirb1 dirb1 dir1 vdd vss sg13g2_inv_1
xngaten1 ngate_n1 dir1 cmt1 vdd vss sg13g2_nor2_1
xngatep1 ngate_p1 dirb1 cmt1 vdd vss sg13g2_nor2_1
xpgatep1 pgate_p1 ngate_n1 vdd vss sg13g2_inv_1
xpgaten1 pgate_n1 ngate_p1 vdd vss sg13g2_inv_1

* C0, 1 unit. fanouts: cmb 1.4, cmt 2.9, smallest cells elsewhere
xcmb0 cmb0 cm0 vdd vss sg13g2_inv_1
xcmt0 cmt0 cmb0 vdd vss sg13g2_inv_1
xdirb0 dirb0 dir0 vdd vss sg13g2_inv_1
xngaten0 ngate_n0 dir0 cmt0 vdd vss sg13g2_nor2_1
xngatep0 ngate_p0 dirb0 cmt0 vdd vss sg13g2_nor2_1
xpgatep0 pgate_p0 ngate_n0 vdd vss sg13g2_inv_1
xpgaten0 pgate_n0 ngate_p0 vdd vss sg13g2_inv_1

* CL moves on the P side only, smallest cells
xcmb8 cmb8 cm8 vdd vss sg13g2_inv_1
xcmt8 cmt8 cmb8 vdd vss sg13g2_inv_1
xdirb8 dirb8 dir8 vdd vss sg13g2_inv_1
xngaten8 ngate_n8 dir8 cmt8 vdd vss sg13g2_nor2_1
xngatep8 ngate_p8 dirb8 cmt8 vdd vss sg13g2_nor2_1
xpgatep8 pgate_p8 ngate_n8 vdd vss sg13g2_inv_1

* P side drivers
xdriver7p c7_p cmt7 cmb7 pgate_p7 ngate_p7 vref vcm refgnd vdd vss dac_driver units=128
xdriver6p c6_p cmt6 cmb6 pgate_p6 ngate_p6 vref vcm refgnd vdd vss dac_driver units=64
xdriver5p c5_p cmt5 cmb5 pgate_p5 ngate_p5 vref vcm refgnd vdd vss dac_driver units=32
xdriver4p c4_p cmt4 cmb4 pgate_p4 ngate_p4 vref vcm refgnd vdd vss dac_driver units=16
* C3's and C1's vcm gates take their level from track_select: the input in track, vcm in conversion.
* C1 tracks beside C3 so that the full scale keeps 2 LSB over 1.0 V at fast once the calibration's
* vcm paths add to Cp: C3 alone left 0.65 mV
xdriver3p c3_p cmt3 cmb3 pgate_p3 ngate_p3 vref c3source_p refgnd vdd vss dac_driver units=8
xdriver2p c2_p cmt2 cmb2 pgate_p2 ngate_p2 vref vcm refgnd vdd vss dac_driver units=4
xdriver1p c1_p cmt1 cmb1 pgate_p1 ngate_p1 vref c3source_p refgnd vdd vss dac_driver units=2
xdriver0p c0_p cmt0 cmb0 pgate_p0 ngate_p0 vref vcm refgnd vdd vss dac_driver units=1
xdriverlp cl_p cmt8 cmb8 pgate_p8 ngate_p8 vref vcm refgnd vdd vss dac_driver units=1

* N side drivers
xdriver7n c7_n cmt7 cmb7 pgate_n7 ngate_n7 vref vcm refgnd vdd vss dac_driver units=128
xdriver6n c6_n cmt6 cmb6 pgate_n6 ngate_n6 vref vcm refgnd vdd vss dac_driver units=64
xdriver5n c5_n cmt5 cmb5 pgate_n5 ngate_n5 vref vcm refgnd vdd vss dac_driver units=32
xdriver4n c4_n cmt4 cmb4 pgate_n4 ngate_n4 vref vcm refgnd vdd vss dac_driver units=16
xdriver3n c3_n cmt3 cmb3 pgate_n3 ngate_n3 vref c3source_n refgnd vdd vss dac_driver units=8
xdriver2n c2_n cmt2 cmb2 pgate_n2 ngate_n2 vref vcm refgnd vdd vss dac_driver units=4
xdriver1n c1_n cmt1 cmb1 pgate_n1 ngate_n1 vref c3source_n refgnd vdd vss dac_driver units=2
xdriver0n c0_n cmt0 cmb0 pgate_n0 ngate_n0 vref vcm refgnd vdd vss dac_driver units=1

* wire: cm and dir come from the logic to the steering cells between the arrays, each steering net
* runs about 30 um at 0.1 fF/um to one side's drivers, and cmt and cmb to both sides
cwirecm0 cm0 vss 3f
cwiredir0 dir0 vss 3f
cwirecmt0 cmt0 vss 6f
cwirecmb0 cmb0 vss 6f
cwirengatep0 ngate_p0 vss 3f
cwirepgatep0 pgate_p0 vss 3f
cwirengaten0 ngate_n0 vss 3f
cwirepgaten0 pgate_n0 vss 3f
cwirecm1 cm1 vss 3f
cwiredir1 dir1 vss 3f
cwirecmt1 cmt1 vss 6f
cwirecmb1 cmb1 vss 6f
cwirengatep1 ngate_p1 vss 3f
cwirepgatep1 pgate_p1 vss 3f
cwirengaten1 ngate_n1 vss 3f
cwirepgaten1 pgate_n1 vss 3f
cwirecm2 cm2 vss 3f
cwiredir2 dir2 vss 3f
cwirecmt2 cmt2 vss 6f
cwirecmb2 cmb2 vss 6f
cwirengatep2 ngate_p2 vss 3f
cwirepgatep2 pgate_p2 vss 3f
cwirengaten2 ngate_n2 vss 3f
cwirepgaten2 pgate_n2 vss 3f
cwirecm3 cm3 vss 3f
cwiredir3 dir3 vss 3f
cwirecmt3 cmt3 vss 6f
cwirecmb3 cmb3 vss 6f
cwirengatep3 ngate_p3 vss 3f
cwirepgatep3 pgate_p3 vss 3f
cwirengaten3 ngate_n3 vss 3f
cwirepgaten3 pgate_n3 vss 3f
cwirecm4 cm4 vss 3f
cwiredir4 dir4 vss 3f
cwirecmt4 cmt4 vss 6f
cwirecmb4 cmb4 vss 6f
cwirengatep4 ngate_p4 vss 3f
cwirepgatep4 pgate_p4 vss 3f
cwirengaten4 ngate_n4 vss 3f
cwirepgaten4 pgate_n4 vss 3f
cwirecm5 cm5 vss 3f
cwiredir5 dir5 vss 3f
cwirecmt5 cmt5 vss 6f
cwirecmb5 cmb5 vss 6f
cwirengatep5 ngate_p5 vss 3f
cwirepgatep5 pgate_p5 vss 3f
cwirengaten5 ngate_n5 vss 3f
cwirepgaten5 pgate_n5 vss 3f
cwirecm6 cm6 vss 3f
cwiredir6 dir6 vss 3f
cwirecmt6 cmt6 vss 6f
cwirecmb6 cmb6 vss 6f
cwirengatep6 ngate_p6 vss 3f
cwirepgatep6 pgate_p6 vss 3f
cwirengaten6 ngate_n6 vss 3f
cwirepgaten6 pgate_n6 vss 3f
cwirecm7 cm7 vss 3f
cwiredir7 dir7 vss 3f
cwirecmt7 cmt7 vss 6f
cwirecmb7 cmb7 vss 6f
cwirengatep7 ngate_p7 vss 3f
cwirepgatep7 pgate_p7 vss 3f
cwirengaten7 ngate_n7 vss 3f
cwirepgaten7 pgate_n7 vss 3f
cwirecm8 cm8 vss 3f
cwiredir8 dir8 vss 3f
cwirecmt8 cmt8 vss 6f
cwirecmb8 cmb8 vss 6f
cwirengatep8 ngate_p8 vss 3f
cwirepgatep8 pgate_p8 vss 3f
.ends dac_drive
