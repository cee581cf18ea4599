input charge of the steering cells that cm and dir reach, every bit, wire estimate included
.include $ROOT/spice/dac_drive.spice
.csparam vsupply={vdd}

vsupply vdd 0 {vdd}
vrefsource vref 0 {vref}
vcmsource vcm 0 {vcm}
vrefgndsource refgnd 0 0

* cm switched with dir low, then with dir high
xcmdut cmload_c7_p cmload_c6_p cmload_c5_p cmload_c4_p cmload_c3_p cmload_c2_p cmload_c1_p cmload_c0_p cmload_cl_p cmload_c7_n cmload_c6_n cmload_c5_n cmload_c4_n cmload_c3_n cmload_c2_n cmload_c1_n cmload_c0_n cmdrive8 cmdrive7 cmdrive6 cmdrive5 cmdrive4 cmdrive3 cmdrive2 cmdrive1 cmdrive0 dirhold dirhold dirhold dirhold dirhold dirhold dirhold dirhold dirhold vref vcm vcm vcm refgnd vdd 0 dac_drive
vcmdrive8 cmdrive8 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
vcmdrive7 cmdrive7 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
vcmdrive6 cmdrive6 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
vcmdrive5 cmdrive5 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
vcmdrive4 cmdrive4 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
vcmdrive3 cmdrive3 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
vcmdrive2 cmdrive2 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
vcmdrive1 cmdrive1 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
vcmdrive0 cmdrive0 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
vdirhold dirhold 0 pwl(0 0 10n 0 10.1n {vdd})

* dir switched with cm low, so the output stages follow, then with cm high
xdirdut dirload_c7_p dirload_c6_p dirload_c5_p dirload_c4_p dirload_c3_p dirload_c2_p dirload_c1_p dirload_c0_p dirload_cl_p dirload_c7_n dirload_c6_n dirload_c5_n dirload_c4_n dirload_c3_n dirload_c2_n dirload_c1_n dirload_c0_n cmhold cmhold cmhold cmhold cmhold cmhold cmhold cmhold cmhold dirdrive8 dirdrive7 dirdrive6 dirdrive5 dirdrive4 dirdrive3 dirdrive2 dirdrive1 dirdrive0 vref vcm vcm vcm refgnd vdd 0 dac_drive
vdirdrive8 dirdrive8 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
vdirdrive7 dirdrive7 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
vdirdrive6 dirdrive6 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
vdirdrive5 dirdrive5 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
vdirdrive4 dirdrive4 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
vdirdrive3 dirdrive3 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
vdirdrive2 dirdrive2 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
vdirdrive1 dirdrive1 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
vdirdrive0 dirdrive0 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
vcmhold cmhold 0 pwl(0 0 10n 0 10.1n {vdd})

* bottom plates
ccmload_7p cmload_c7_p vcm 972.8f
ccmload_7n cmload_c7_n vcm 972.8f
ccmload_6p cmload_c6_p vcm 486.4f
ccmload_6n cmload_c6_n vcm 486.4f
ccmload_5p cmload_c5_p vcm 243.2f
ccmload_5n cmload_c5_n vcm 243.2f
ccmload_4p cmload_c4_p vcm 121.6f
ccmload_4n cmload_c4_n vcm 121.6f
ccmload_3p cmload_c3_p vcm 60.8f
ccmload_3n cmload_c3_n vcm 60.8f
ccmload_2p cmload_c2_p vcm 30.4f
ccmload_2n cmload_c2_n vcm 30.4f
ccmload_1p cmload_c1_p vcm 15.2f
ccmload_1n cmload_c1_n vcm 15.2f
ccmload_0p cmload_c0_p vcm 7.6f
ccmload_0n cmload_c0_n vcm 7.6f
ccmload_lp cmload_cl_p vcm 7.6f
cdirload_7p dirload_c7_p vcm 972.8f
cdirload_7n dirload_c7_n vcm 972.8f
cdirload_6p dirload_c6_p vcm 486.4f
cdirload_6n dirload_c6_n vcm 486.4f
cdirload_5p dirload_c5_p vcm 243.2f
cdirload_5n dirload_c5_n vcm 243.2f
cdirload_4p dirload_c4_p vcm 121.6f
cdirload_4n dirload_c4_n vcm 121.6f
cdirload_3p dirload_c3_p vcm 60.8f
cdirload_3n dirload_c3_n vcm 60.8f
cdirload_2p dirload_c2_p vcm 30.4f
cdirload_2n dirload_c2_n vcm 30.4f
cdirload_1p dirload_c1_p vcm 15.2f
cdirload_1n dirload_c1_n vcm 15.2f
cdirload_0p dirload_c0_p vcm 7.6f
cdirload_0n dirload_c0_n vcm 7.6f
cdirload_lp dirload_cl_p vcm 7.6f

* the output stages hold stacked nodes that float while both their devices are off
.option method=gear reltol=1e-4 rshunt=1e12
.save i(vcmdrive8) i(vdirdrive8) i(vcmdrive7) i(vdirdrive7) i(vcmdrive6) i(vdirdrive6) i(vcmdrive5) i(vdirdrive5) i(vcmdrive4) i(vdirdrive4) i(vcmdrive3) i(vdirdrive3) i(vcmdrive2) i(vdirdrive2) i(vcmdrive1) i(vdirdrive1) i(vcmdrive0) i(vdirdrive0)
.tran 10p 20n

.control
run
let charge = vector(4)
foreach bit 8 7 6 5 4 3 2 1 0
  meas tran rise_low integ i(vcmdrive$bit) from=1.9n to=5.9n
  meas tran fall_low integ i(vcmdrive$bit) from=5.9n to=9.9n
  meas tran rise_high integ i(vcmdrive$bit) from=11.9n to=15.9n
  meas tran fall_high integ i(vcmdrive$bit) from=15.9n to=19.9n
  let charge[0] = rise_low
  let charge[1] = fall_low
  let charge[2] = rise_high
  let charge[3] = fall_high
  let femtofarads = vecmax(abs(charge))/vsupply*1e15
  echo "cm_input_ff_$bit = $&femtofarads"
end
foreach bit 8 7 6 5 4 3 2 1 0
  meas tran rise_low integ i(vdirdrive$bit) from=1.9n to=5.9n
  meas tran fall_low integ i(vdirdrive$bit) from=5.9n to=9.9n
  meas tran rise_high integ i(vdirdrive$bit) from=11.9n to=15.9n
  meas tran fall_high integ i(vdirdrive$bit) from=15.9n to=19.9n
  let charge[0] = rise_low
  let charge[1] = fall_low
  let charge[2] = rise_high
  let charge[3] = fall_high
  let femtofarads = vecmax(abs(charge))/vsupply*1e15
  echo "dir_input_ff_$bit = $&femtofarads"
end
rusage all
.endc
.end
